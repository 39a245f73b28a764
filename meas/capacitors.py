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
The poles read as ringing through s = ln(z) / T give f0 = |s| / 2 pi and Q = |s| / (2 |Re s|).
Scaling: a and c trade against each other at fixed a c and a d; CA, C3 and C4 all face v1, so the
peaks of v1 and vo at f0 set that trade (General SC biquad (lecture notes), "Capacitor Scaling").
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
LARGEST = 24        # whole units, the largest capacitor of the biquad (CF, the fast-settling spoiler, aside)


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


def transfer(units, frequency, fast=False):
    """(v1 / vin, vo / vin) at a frequency, both read at the end of phase 1."""
    a, c, d, g = coefficients(units, fast)
    zi = np.exp(-2j * math.pi * frequency * T)
    den = 1 + (a * c + a * d - 2) * zi + (1 - a * d) * zi ** 2
    return g * (1 - zi) ** 2 / den, -g * (1 - zi) * (d + (c - d) * zi) / den


def charge_steps(units, vin):
    """vo at the end of phase 1 of each cycle, from the charge equations phase by phase.

    vin[n] is the input during cycle n (the unswitched C1 passes its change whenever it comes).
    A check of transfer(): the same circuit, stepped in time.
    """
    a, c, d, g = coefficients(units)
    v1 = vo = held5 = 0.0
    previous, out = 0.0, []
    for x in vin:
        held3 = v1                       # C3 holds v1 from the end of the last phase 1
        vo -= c * held3                  # phase 2: C3 dumps into INT2 (inverting)
        held5 = vo                       # C5 samples vo at the end of phase 2
        step = a * held5 + g * (x - previous)   # phase 1: C5 dumps into INT1; C1 passes the input's change
        previous = x
        v1 += step
        vo -= d * step                   # C4 passes v1's change into INT2 (inverting)
        out.append(vo)
    return np.array(out)


def figures(units):
    """The figures of a capacitor set: f0, Q, gain at F0, residual zero, peak ratio, and the fast mode's Q and tau."""
    a, c, d, g = coefficients(units)
    f0, q = ringing(*denominator(a, c, d)[1:])
    v1, vo = transfer(units, F0)
    result = {"f0_khz": f0 / 1e3, "q": q, "gain_db": 20 * math.log10(abs(vo)), "zero": 1 - c / d,
              "peak_v1_over_vo": abs(v1) / abs(vo)}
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
    """Integer sets ranked by their f0 and Q errors, with gain within 0.3 dB and the peaks within 40%."""
    found = []
    for ca, cb, c5, c3, c4 in itertools.product(range(6, largest + 1), range(6, largest + 1), *[range(1, largest + 1)] * 3):
        a, c, d = c5 / ca, c3 / cb, c4 / cb
        if not 0 < a * d < 0.5:
            continue
        try:
            f0, q = ringing(*denominator(a, c, d)[1:])
        except MeasureError:
            continue
        if abs(f0 / F0 - 1) > 0.006 or abs(q / Q - 1) > 0.05:
            continue
        for c1 in range(1, largest + 1):
            units = dict(zip(NAMES, (ca, cb, c1, c3, c4, c5)))
            v1, vo = transfer(units, F0)
            gain, peak = 20 * math.log10(abs(vo)), abs(v1) / abs(vo)
            if abs(gain) < 0.3 and 1 / 1.4 < peak < 1.4:
                found.append((abs(f0 / F0 - 1) + abs(q / Q - 1) / 4 + abs(gain) / 100, units))
    return [units for _, units in sorted(found, key=lambda item: item[0])]


def read_units(path):
    """Unit counts per capacitor of one half, from the caparray netlist: instances xu_NAME_p_K ... cap_cmim."""
    text = Path(path).read_text() if Path(path).is_file() else None
    if text is None:
        raise MeasureError(f"{path}: no such file")
    counts = {}
    for name, half in re.findall(r"(?im)^x?u_(c[a-z0-9]+)_([pn])_\d+\s.*\bcap_cmim\b", text):
        counts.setdefault(name.upper(), {"P": 0, "N": 0})[half.upper()] += 1
    if any(counts.get(name) is None for name in NAMES[:6]):
        raise MeasureError(f"{path}: units of {', '.join(n for n in NAMES[:6] if n not in counts)} not found")
    if any(pair["P"] != pair["N"] for pair in counts.values()):
        raise MeasureError(f"{path}: the two halves have different unit counts")
    return {name: pair["P"] for name, pair in counts.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--netlist", default="spice/caparray.spice", help="caparray netlist to read the unit counts from")
    parser.add_argument("--search", action="store_true", help="rank integer sets instead")
    args = parser.parse_args(argv)
    qp = prototype_q()
    print(f"prototype_q = {qp:.4f}")
    if args.search:
        for units in search()[:10]:
            print(" ".join(f"{k}={v}" for k, v in units.items()), " ".join(f"{k}={v:.4g}" for k, v in figures(units).items()))
        return 0
    units = read_units(args.netlist)
    print(" ".join(f"{k}={units.get(k, 0)}" for k in NAMES))
    for name, value in figures(units).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
