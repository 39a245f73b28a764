"""Capacitor integers of the high-Q biquad and the f0, Q, gain and zero that they give.

Charge equations of the real phasing (spice/integrators.spice). Phase 2 comes first in cycle n,
phase 1 ends it at t = nT; the output is read at the end of phase 1.
  INT1 (feedback CA, output v1): C1 unswitched from vin (charge C1 dvin, continuous);
        C5 samples vo in phase 2 and dumps into INT1 in phase 1 (non-inverting).
  INT2 (feedback CB, output vo): C4 unswitched from v1 (charge C4 dv1, continuous, inverting);
        C3 samples v1 at the end of phase 1 and dumps into INT2 in phase 2 (inverting).
With a = C5/CA, c = C3/CB, d = C4/CB, g = C1/CA and D = 1 - z^-1:
  v1 D  = a vo_b + g D vin               (vo_b: vo at the end of phase 2)
  vo_b  = z^-1 (vo_a - c v1)             (vo_a: vo at the end of phase 1)
  vo_a  = vo_b - d D v1
so   H(z) = vo_a / vin = -g (1 - z^-1) (d + (c - d) z^-1) / (1 + (a c + a d - 2) z^-1 + (1 - a d) z^-2),
a band-pass zero at z = 1 and a residual zero at z = 1 - c/d, near z = -1 when C3 is about 2 C4.
That is the held input: vin changes once a cycle. C1 and C4 are unswitched, so a continuous input
(the tone) also moves v1 during phase 2, and C4 carries that change into vo before C5 samples it at
the end of phase 2 (R20). With u_b the input at the end of phase 2 (u_b = z^-1/2 u for a tone) and
v1_b = z^-1 v1_a + g (u_b - z^-1 u):
  v1_a D = a vo_b + g D u,   vo_b = z^-1 vo_a - c z^-1 v1_a - d g (u_b - z^-1 u),
  vo_a = vo_b - d (v1_a - v1_b),
which the continuous transfer solves at each frequency; with u_b = z^-1 u it is the held case.
The poles read as ringing through s = ln(z) / T give f0 = |s| / 2 pi and Q = |s| / (2 |Re s|).
Scaling: a and c trade against each other at fixed a c and a d; CA, C3 and C4 all face v1, so the
peaks of v1 and vo at f0 set that trade (General SC biquad (lecture notes), "Capacitor Scaling").

Units: cap_cmim 9.6 um x 9.6 um (1.5 fF/um2 and 40 aF/um of perimeter: 140 fF). Whole units only,
the largest capacitor up to 40, except one non-unit rectangle of one to two units in C4 and one in C3,
drawn with the unit's perimeter-to-area ratio, so that each one's capacitance is the unit's times its
area ratio (R22, R29): C4 sets Q at about 20% a unit, C3 f0 at about 5% a unit (R32).
"""
import argparse
import itertools
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import MeasureError

F0 = 500e3          # centre frequency, Hz
Q = 5.0             # quality factor read from the ringing
FS = 8e6            # clock, Hz
T = 1 / FS
NAMES = ("CA", "CB", "C1", "C3", "C4", "C5", "CF")
LARGEST = 40        # whole units, the largest capacitor of the biquad (CF, the fast-settling spoiler, aside)
UNIT_UM = 9.6       # side of the unit, um
AREA_F = 1.5e-15    # cap_cmim, F/um2
EDGE_F = 40e-18     # cap_cmim, F/um of perimeter
GRID_UM = 0.01      # the generator centres a plate on the 5 nm grid: sides in whole 10 nm


def mim(w, l):
    """cap_cmim capacitance of a w x l um plate, F."""
    return AREA_F * w * l + EDGE_F * 2 * (w + l)


UNIT_F = mim(UNIT_UM, UNIT_UM)


def rectangle(units):
    """(w, l) in um, on the grid, of a rectangle of 1 to 2 units with the unit's perimeter-to-area ratio."""
    if not 1 <= units <= 2:
        raise MeasureError(f"a non-unit capacitor holds one to two units, not {units:.4g}")
    area = units * UNIT_UM ** 2
    half_sum = area * (4 / UNIT_UM) / 4           # (w + l) / 2 from perimeter / area = 4 / side
    spread = math.sqrt(max(half_sum ** 2 - area, 0.0))
    return tuple(round((half_sum + sign * spread) / GRID_UM) * GRID_UM for sign in (1, -1))


# The chosen set (units per half), from search(): of the sets with CB at least 20 units (kT/C of
# integrator 2) and C5 at most 13 (switch and OTA load), the smallest whose v1 and vo peaks lie within 5%:
# CA 37, CB 24, C1 7, C3 10, C5 13, C4 = 4 units and a rectangle of 1.1607 units (R22, R29). Then
# re-centred on the macro (R32): the drawn array's couplings, read by the array bench and stepped
# with network_figures(), pulled the macro's Q 1.2% and f0 0.3% low at tt even after they were cut
# (2026-12-24), so C3's last unit became a rectangle of 1.0394 units (f0) and C4's rectangle 1.1358
# units (Q), each rectangle(x) on the 10 nm grid for the x that puts the array's network at f0
# 500.3 kHz and Q 5.02 (plate to plate: 500.9 kHz, Q 5.034, inside the array's own rows with their
# mismatch). layout/caparray.tcl draws the same rectangles.
RECTANGLES = {"C3": (11.9, 8.05), "C4": (14.66, 7.14)}
CHOSEN = {"CA": 37, "CB": 24, "C1": 7, "C3": 9 + mim(*RECTANGLES["C3"]) / UNIT_F,
          "C4": 4 + mim(*RECTANGLES["C4"]) / UNIT_F, "C5": 13, "CF": 30}


def coefficients(units, fast=False):
    """(a, c, d, g) of a set of unit counts; with fast, CF stands in parallel with C4."""
    try:
        ca, cb, c1, c3, c4, c5 = (float(units[name]) for name in NAMES[:6])
    except KeyError as missing:
        raise MeasureError(f"the capacitor set has no {missing}") from None
    if min(ca, cb, c1, c3, c4, c5) <= 0:
        raise MeasureError("every capacitor needs at least one unit")
    c4 += float(units.get("CF", 0)) if fast else 0.0
    return c5 / ca, c3 / cb, c4 / cb, c1 / ca


def denominator(a, c, d):
    return 1.0, a * c + a * d - 2.0, 1.0 - a * d


def ringing(b1, b2):
    """(f0 in Hz, Q) of the pole pair of 1 + b1 z^-1 + b2 z^-2, read as ringing."""
    roots = np.roots([1.0, b1, b2])
    if abs(roots[0].imag) < 1e-15 or not 0 < b2 < 1:
        raise MeasureError(f"1 + {b1:.4g} z^-1 + {b2:.4g} z^-2 has no ringing pole pair")
    s = np.log(roots[np.argmax(roots.imag)]) / T
    return abs(s) / (2 * math.pi), abs(s) / (2 * -s.real)


def transfer(units, frequency, fast=False, continuous=False):
    """(v1 / vin, vo / vin) at a frequency, both read at the end of phase 1.

    Held input by default (the impulse bench's one-period pulse); continuous=True for an input that
    moves between sampling instants (the tone), solving the equations in the module's text.
    """
    a, c, d, g = coefficients(units, fast)
    zi = np.exp(-2j * math.pi * frequency * T)
    if not continuous:
        den = 1 + (a * c + a * d - 2) * zi + (1 - a * d) * zi ** 2
        return g * (1 - zi) ** 2 / den, -g * (1 - zi) * (d + (c - d) * zi) / den
    zb = np.exp(-1j * math.pi * frequency * T)   # u_b / u: the end of phase 2 is T/2 before the read
    lhs = np.array([[1 - zi, -a, 0], [c * zi, 1, -zi], [d * (1 - zi), -1, 1]], dtype=complex)
    rhs = np.array([g * (1 - zi), -d * g * (zb - zi), d * g * (zb - zi)], dtype=complex)
    v1, _, vo = np.linalg.solve(lhs, rhs)
    return v1, vo


def charge_steps(units, vin, vin_b=None):
    """vo at the end of phase 1 of each cycle, from the charge equations phase by phase.

    vin[n] is the input at the end of phase 1 of cycle n; vin_b[n], if given, the input at the end of
    its phase 2 (a continuous input), else the input is held: it changes once, in phase 1.
    The unswitched C1 passes each change of the input, C4 each change of v1, whenever they come.
    A check of transfer(): the same circuit, stepped in time.
    """
    a, c, d, g = coefficients(units)
    vin_b = vin if vin_b is None else vin_b
    v1 = vo = 0.0
    previous, out = 0.0, []
    for n, x in enumerate(vin):
        middle = previous if vin_b is vin else vin_b[n]
        held3 = v1                       # C3 holds v1 from the end of the last phase 1
        vo -= c * held3                  # phase 2: C3 dumps into INT2 (inverting)
        step = g * (middle - previous)   # phase 2: C1 passes the input's change so far into v1
        v1 += step
        vo -= d * step                   # and C4 passes it on into INT2 (inverting)
        held5 = vo                       # C5 samples vo at the end of phase 2
        step = a * held5 + g * (x - middle)     # phase 1: C5 dumps into INT1; C1 passes the rest
        previous = x
        v1 += step
        vo -= d * step
        out.append(vo)
    return np.array(out)


# ---- the network with every coupling (R32) -----------------------------------------------------
# The array's extraction couples plates to nets other than their own. figures() above knows only the
# seven capacitors; network_figures() steps the parent's nets phase by phase with a capacitance
# between any two of them, ideal switches and ideal fully differential OTAs (no differential input,
# outputs about an ideally held common mode; the virtual grounds keep their charge). Nets of spice/integrators.spice (scnet), fast and
# rst low; small-signal voltages about the common modes.
GROUNDS = {"g1p": "v1p", "g1n": "v1n", "g2p": "outp", "g2n": "outn"}   # virtual ground: the output it faces
SOURCES = {"inp": 0.5, "inn": -0.5}            # the differential input u: inp = +u/2, inn = -u/2
FIXED = ("0", "vss", "vcm", "vcmi")             # at 0 V in small signal
# the net that each switched plate joins in each phase ("0": vcm or vcmi); any other net that is
# neither a virtual ground, an OTA output, an input nor fixed floats and keeps its charge (CF's free
# plates cfpt and cfnt while fast is low)
PHASE2 = {"c5pb": "outp", "c5nb": "outn", "c5pt": "0", "c5nt": "0",
          "c3pb": "0", "c3nb": "0", "c3pt": "g2n", "c3nt": "g2p"}
PHASE1 = {"c5pb": "0", "c5nb": "0", "c5pt": "g1p", "c5nt": "g1n",
          "c3pb": "v1p", "c3nb": "v1n", "c3pt": "0", "c3nt": "0"}


def nominal_network(units):
    """{(net, net): capacitance} of a set of units with no coupling: the seven capacitors where the
    parent joins them (C1 and C3 crossed), in units."""
    caps = {}
    for half, other in (("p", "n"), ("n", "p")):
        caps[(f"g1{half}", f"v1{half}")] = units["CA"]
        caps[(f"g2{half}", f"out{half}")] = units["CB"]
        caps[(f"g1{other}", f"in{half}")] = units["C1"]
        caps[(f"c3{half}t", f"c3{half}b")] = units["C3"]
        caps[(f"g2{half}", f"v1{half}")] = units["C4"]
        caps[(f"c5{half}t", f"c5{half}b")] = units["C5"]
        caps[(f"cf{half}t", f"v1{half}")] = units.get("CF", 0.0)
    return caps


def _matrix(caps):
    nets = sorted({n for pair in caps for n in pair} | set(GROUNDS) | set(GROUNDS.values()) | set(SOURCES))
    index = {n: k for k, n in enumerate(nets)}
    cmat = np.zeros((len(nets), len(nets)))
    for (a, b), value in caps.items():
        if a != b:
            if not value >= 0:
                raise MeasureError(f"capacitance {a}-{b} = {value}: not a positive number")
            cmat[index[a], index[b]] += value
            cmat[index[b], index[a]] += value
    return nets, np.diag(cmat.sum(axis=1)) - cmat


def _phase(nets, lap, joins):
    """(A, B) of one phase: the node voltages at its end are A v_before + B u, u the input at its end.

    Each OTA is ideal and fully differential: its outputs sit at +-vd/2 about the common mode (its
    common-mode loop ideal), both its inputs at one voltage e (no differential input), and the two
    virtual-ground groups keep their charge, which fixes vd and e. A floating group keeps its charge
    and fixes its own voltage."""
    root = [joins.get(n, n) for n in nets]
    otas = [(gp, gn, GROUNDS[gp], GROUNDS[gn]) for gp, gn in (("g1p", "g1n"), ("g2p", "g2n"))]
    outputs = list(GROUNDS.values())
    kept = [r for r in dict.fromkeys(root) if r not in FIXED and r not in SOURCES and r not in outputs]
    floating = [r for r in kept if r not in GROUNDS]
    kept = list(GROUNDS) + floating
    columns = len(otas) * 2 + len(floating)
    p = np.zeros((len(nets), columns))
    s = np.zeros(len(nets))
    for k, r in enumerate(root):
        for j, (gp, gn, op, on) in enumerate(otas):
            if r == op:
                p[k, 2 * j] = 0.5
            elif r == on:
                p[k, 2 * j] = -0.5
            elif r in (gp, gn):
                p[k, 2 * j + 1] = 1.0
        if r in floating:
            p[k, 2 * len(otas) + floating.index(r)] = 1.0
        elif r in SOURCES:
            s[k] = SOURCES[r]
    e = np.array([[1.0 if r == group else 0.0 for r in root] for group in kept])
    solve = np.linalg.solve(e @ lap @ p, e @ lap)
    return p @ solve, s - p @ solve @ s


def _phases(caps):
    """nets and (A, B) of phase 2 and of phase 1 of a coupled network."""
    nets, lap = _matrix(caps)
    return nets, _phase(nets, lap, PHASE2), _phase(nets, lap, PHASE1)


def network(caps):
    """(nets, M, transfer) of a coupled network: the cycle map of the voltages at the end of phase 1
    (phase 2, then phase 1) and a function f, continuous -> (v1, vo) per unit of differential input."""
    nets, (a2, b2), (a1, b1) = _phases(caps)
    m = a1 @ a2
    k = {n: nets.index(n) for n in ("v1p", "v1n", "outp", "outn")}

    def transfer_of(frequency, continuous=False):
        zi = np.exp(-2j * math.pi * frequency * T)
        ub = np.exp(-1j * math.pi * frequency * T) if continuous else zi   # u at the end of phase 2, per u
        v = np.linalg.solve(np.eye(len(nets)) - zi * m, a1 @ b2 * ub + b1)
        return v[k["v1p"]] - v[k["v1n"]], v[k["outp"]] - v[k["outn"]]
    return nets, m, transfer_of


def network_steps(caps, vin, vin_b):
    """vo at the end of phase 1 of each cycle, the coupled network stepped phase by phase from rest:
    vin_b[n] the input at the end of phase 2 of cycle n, vin[n] at the end of its phase 1."""
    nets, (a2, b2), (a1, b1) = _phases(caps)
    op, on = nets.index("outp"), nets.index("outn")
    v, out = np.zeros(len(nets)), []
    for x, xb in zip(vin, vin_b):
        v = a1 @ (a2 @ v + b2 * xb) + b1 * x
        out.append(v[op] - v[on])
    return np.array(out)


def network_figures(caps):
    """f0, Q and the gains at F0 of a coupled network ({(net, net): capacitance}, any unit): the
    differential pole pair (the complex eigenvalue of the cycle map whose eigenvector moves
    outp - outn most against outp + outn), read as ringing."""
    nets, m, transfer_of = network(caps)
    values, vectors = np.linalg.eig(m)
    op, on = nets.index("outp"), nets.index("outn")
    best, score = None, -1.0
    for value, vector in zip(values, vectors.T):
        if value.imag > 1e-12:
            diff, common = abs(vector[op] - vector[on]), abs(vector[op] + vector[on])
            if diff / (diff + common + 1e-300) > score + 1e-9:
                best, score = value, diff / (diff + common + 1e-300)
    if best is None:
        raise MeasureError("the coupled network has no ringing pole pair")
    s = np.log(best) / T
    held = transfer_of(F0)[1]
    tone = transfer_of(F0, continuous=True)[1]
    return {"f0_khz": abs(s) / (2 * math.pi) / 1e3, "q": abs(s) / (2 * -s.real),
            "gain_db": 20 * math.log10(abs(held)), "gain_tone_db": 20 * math.log10(abs(tone))}


# The couplings that the real-number model takes beside the seven capacitors (model/amaquad_model.sv):
# unswitched vo to g1 and input to g2; C5's and C3's top plates to v1, vo and the input. Each is
# (node, net) with # for the half.
COUPLING_NETS = {"CVO1": ("g1#", "out#"), "CU2": ("g2#", "in#"),
                 "K5V1": ("c5#t", "v1#"), "K5VO": ("c5#t", "out#"), "K5U": ("c5#t", "in#"),
                 "K3V1": ("c3#t", "v1#"), "K3VO": ("c3#t", "out#"), "K3U": ("c3#t", "in#")}
COUPLINGS = tuple(COUPLING_NETS)


def _reduced(caps):
    """{(net, net): capacitance} with the floating nets folded out (Kron reduction: a floating net
    carries no charge of its own, so its couplings join its neighbours in series)."""
    nets, lap = _matrix(caps)
    fixed = set(FIXED) | set(SOURCES) | set(GROUNDS) | set(GROUNDS.values()) | set(PHASE1) | set(PHASE2)
    free = [k for k, n in enumerate(nets) if n not in fixed]
    keep = [k for k, n in enumerate(nets) if n in fixed]
    lap_r = lap[np.ix_(keep, keep)]
    if free:
        lap_r = lap_r - lap[np.ix_(keep, free)] @ np.linalg.solve(lap[np.ix_(free, free)], lap[np.ix_(free, keep)])
    names = [nets[k] for k in keep]
    return {(a, b): -lap_r[i, j] for i, a in enumerate(names) for j, b in enumerate(names) if i != j}


def model_capacitors(caps):
    """The real-number model's capacitors and couplings of a coupled network, in its unit, each the
    mean of both halves and differential (to the net of its own half less that to the other's);
    CF's floating plates folded in (they float while fast is low). CF is its plate capacitance."""
    red = _reduced(caps)

    def diff(node, net):   # node's coupling to net x of its own half less that to the other half's
        total = 0.0
        for half, other in (("p", "n"), ("n", "p")):
            own = node.replace("#", half)
            total += red.get((own, net.replace("#", half)), 0.0) - red.get((own, net.replace("#", other)), 0.0)
        return total / 2

    cf = sum(caps.get((f"cf{h}t", f"v1{h}"), caps.get((f"v1{h}", f"cf{h}t"), 0.0)) for h in "pn") / 2
    return {"CA": diff("g1#", "v1#"), "CB": diff("g2#", "out#"), "C1": -diff("g1#", "in#"),
            "C3": diff("c3#t", "c3#b"), "C4": diff("g2#", "v1#"), "C5": diff("c5#t", "c5#b"), "CF": cf} | {
            name: diff(node, net) for name, (node, net) in COUPLING_NETS.items()}


def model_network(params):
    """The coupled network that the model's capacitors and couplings describe (a differential
    coupling K goes to the own half's net if positive, the other half's if negative)."""
    caps = nominal_network(params)
    caps = {k: v for k, v in caps.items() if not k[0].startswith("cf")}     # CF's plate floats on v1 alone
    for name, (node, net) in COUPLING_NETS.items():
        value = params[name]
        for half, other in (("p", "n"), ("n", "p")):
            target = net.replace("#", half if value >= 0 else other)
            key = (node.replace("#", half), target)
            caps[key] = caps.get(key, 0.0) + abs(value)
    return caps


def figures(units):
    """The figures of a capacitor set: f0, Q, gain at F0, residual zero, peak ratio, and the fast mode's Q and tau."""
    a, c, d, g = coefficients(units)
    f0, q = ringing(*denominator(a, c, d)[1:])
    v1, vo = transfer(units, F0)
    v1_tone, vo_tone = transfer(units, F0, continuous=True)
    result = {"f0_khz": f0 / 1e3, "q": q, "gain_db": 20 * math.log10(abs(vo)),
              "gain_tone_db": 20 * math.log10(abs(vo_tone)), "zero": 1 - c / d,
              "peak_v1_over_vo": abs(v1_tone) / abs(vo_tone)}
    if units.get("CF"):
        af, cf, df, _ = coefficients(units, fast=True)
        b1, b2 = denominator(af, cf, df)[1:]
        roots = np.roots([1.0, b1, b2])
        radius = max(abs(roots))
        result["q_fast"] = ringing(b1, b2)[1] if abs(roots[0].imag) > 1e-15 else 0.5
        result["tau_fast_us"] = -T / math.log(radius) * 1e6
    return result


def prototype_q(f0=F0, q=Q):
    """The prototype Q whose bilinear, f0-prewarped pole pair reads Q = q as ringing."""
    def read(qp):
        w = 2 / T * math.tan(math.pi * f0 * T)
        k = 2 / T
        den = k * k + k * w / qp + w * w
        return ringing((2 * w * w - 2 * k * k) / den, (k * k - k * w / qp + w * w) / den)[1]
    low, high = q * 0.5, q * 1.5
    for _ in range(100):
        mid = (low + high) / 2
        low, high = (mid, high) if read(mid) < q else (low, mid)
    return (low + high) / 2


def search(largest=LARGEST):
    """Sets ranked by size: whole CA, CB, C1, C3, C5; C4 whole units plus one 1-2 unit rectangle, solved for Q.

    C4 comes from a d = 1 - b2 of the target pole pair (f0 = 500 kHz, Q = 5.0 read as ringing), so Q
    is then off only by a c; C1 puts the tone's gain (continuous input, R20) nearest 0 dB. Kept: f0
    within 0.1%, Q within 0.2%, tone gain within 0.1 dB, v1 and vo peaks within 25% of each other.
    """
    w0 = 2 * math.pi * F0
    pole = np.exp(complex(-w0 / (2 * Q), w0 * math.sqrt(1 - 1 / (4 * Q * Q))) * T)
    ad, ac = 1 - abs(pole) ** 2, 2 - 2 * pole.real - (1 - abs(pole) ** 2)
    found = []
    for ca, cb, c5, c3 in itertools.product(range(6, largest + 1), range(6, largest + 1), range(1, 21), range(1, 21)):
        a, c = c5 / ca, c3 / cb
        if abs(a * c / ac - 1) > 0.004:
            continue
        c4 = ad / a * cb
        if not 2 <= c4 <= largest + 1:
            continue
        units = dict(zip(NAMES, (ca, cb, 1, c3, c4, c5)))
        units["C1"] = round(1 / abs(transfer(units, F0, continuous=True)[1]))
        if not 1 <= units["C1"] <= largest:
            continue
        got = figures(units)
        if (abs(got["f0_khz"] / (F0 / 1e3) - 1) < 1e-3 and abs(got["q"] / Q - 1) < 2e-3
                and abs(got["gain_tone_db"]) < 0.1 and 0.8 < got["peak_v1_over_vo"] < 1.25):
            found.append((ca + cb + units["C1"] + c3 + c4 + c5, units))
    return [units for _, units in sorted(found, key=lambda item: item[0])]


def write_netlist(units, path, rects=None):
    """spice/caparray.spice for a set: one cap_cmim line a unit, a capacitor's fraction as one
    rectangle that takes its last whole unit (rects: {name: (w, l)}, else rectangle() of it)."""
    rects = rects or {}
    whole = {name: int(math.floor(units[name] + 1e-9)) for name in NAMES}
    shape = {}
    for name in NAMES:
        extra = units[name] - whole[name]
        if extra > 1e-9:
            whole[name] -= 1                 # the rectangle takes the last whole unit and the fraction
            shape[name] = rects.get(name) or rectangle(1 + extra)
    lines = ["* caparray: the cap_cmim unit array of both integrators, both halves (the drawn block).",
             "* Written by `python3 -m meas.capacitors --write spice/caparray.spice` (meas/capacitors.py, the",
             "* generator, holds the set); do not edit by hand. One line a unit, so that each unit draws its own",
             f"* mismatch. Unit: cap_cmim {UNIT_UM} um x {UNIT_UM} um = {UNIT_F * 1e15:.1f} fF, mismatch sigma 1%/sqrt(um2).",
             "* Pins: NAME_HALF_t is the top plate (faces a virtual ground or a switch to one), NAME_HALF_b the",
             "* bottom plate (faces an OTA output or a driven node). Plate parasitics are not here: the parent",
             "* adds its estimate for the schematic, and extraction of the drawn array replaces it.",
             "* dum: the drawn array's ring of dummy units (plates shorted) and the substrate under it; the parent",
             "* ties it to vss. The schematic has no dummies, so here the pin meets nothing."]
    roles = {"CA": "integrator 1 feedback", "CB": "integrator 2 feedback", "C1": "unswitched input, band-pass zero at DC",
             "C3": "switched, v1 into integrator 2 (omega0 path)", "C4": "unswitched damping, v1 into integrator 2 (1/Q)",
             "C5": "switched, vo into integrator 1 (omega0 path)", "CF": "fast-settling spoiler, in parallel with C4 while fast is high"}
    for name in NAMES:
        value = units[name]
        lines.append(f"* {name} = {value:.4f} units = {value * UNIT_F * 1e12:.3f} pF per half: {roles[name]}")
    for name, (w, l) in shape.items():
        lines.append(f"* {name}'s rectangle: w {w:.3f} um x l {l:.3f} um = {mim(w, l) / UNIT_F:.4f} units, the unit's"
                     " perimeter-to-area ratio (R29)")
    ports = " ".join(f"{n.lower()}_{h}_{p}" for n in NAMES for h in "pn" for p in "tb") + " dum"
    lines.append(f".subckt caparray {ports}")
    for name in NAMES:
        for half in "pn":
            node = f"{name.lower()}_{half}"
            for k in range(1, whole[name] + 1):
                lines.append(f"xu_{node}_{k} {node}_t {node}_b cap_cmim w={UNIT_UM}u l={UNIT_UM}u")
            if name in shape:
                w, l = shape[name]
                lines.append(f"xu_{node}_{whole[name] + 1} {node}_t {node}_b cap_cmim w={w:.3f}u l={l:.3f}u")
    lines.append(".ends caparray")
    Path(path).write_text("\n".join(lines) + "\n")


def read_units(path):
    """Units of each capacitor of one half, from the caparray subcircuit of a netlist (spice/caparray.spice,
    or a run's cells.spice with the array extracted): cap_cmim devices whose pins are NAME_HALF_t and
    NAME_HALF_b, each counted as its capacitance over the unit's (a non-unit rectangle is a fraction).
    The plates' coupling capacitors of an extracted netlist are left out."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    block = re.search(r"(?ims)^\.subckt\s+caparray\b(.*?)^\.ends\b", path.read_text())
    if not block:
        raise MeasureError(f"{path}: no caparray subcircuit")
    lines = re.sub(r"\n\+", " ", block.group(1)).splitlines()
    counts = {}
    for line in lines:
        words = line.split()
        if len(words) < 4 or words[3].lower() != "cap_cmim":
            continue
        top, bottom = words[1].lower(), words[2].lower()
        match = re.fullmatch(r"(c[a-z0-9]+)_([pn])_t", top)
        if not match or bottom != f"{match.group(1)}_{match.group(2)}_b":
            continue
        sizes = dict(re.findall(r"\b([wl])=([0-9.eE+-]+)u\b", line.lower()))
        if set(sizes) != {"w", "l"}:
            raise MeasureError(f"{path}: a cap_cmim without w and l in um: {line.strip()[:80]!r}")
        name, half = match.group(1).upper(), match.group(2)
        pair = counts.setdefault(name, {"p": 0.0, "n": 0.0})
        pair[half] += mim(float(sizes["w"]), float(sizes["l"])) / UNIT_F
    missing = [name for name in NAMES[:6] if name not in counts]
    if missing:
        raise MeasureError(f"{path}: the caparray holds no units of {', '.join(missing)}")
    if any(abs(pair["p"] - pair["n"]) > 1e-9 for pair in counts.values()):
        raise MeasureError(f"{path}: the two halves of the caparray differ")
    return {name: pair["p"] for name, pair in counts.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--netlist", default="spice/caparray.spice", help="caparray netlist to read the unit counts from")
    parser.add_argument("--search", action="store_true", help="rank integer sets instead")
    parser.add_argument("--write", metavar="NETLIST", help="write the chosen set (CHOSEN) as the caparray netlist")
    args = parser.parse_args(argv)
    if args.write:
        write_netlist(CHOSEN, args.write, RECTANGLES)
        return 0
    qp = prototype_q()
    print(f"prototype_q = {qp:.4f}")
    if args.search:
        for units in search()[:10]:
            print(" ".join(f"{k}={v}" for k, v in units.items()), " ".join(f"{k}={v:.4g}" for k, v in figures(units).items()))
        return 0
    units = read_units(args.netlist)
    print(" ".join(f"{k}={round(units.get(k, 0), 6)}" for k in NAMES))
    for name, value in figures(units).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
