"""Figures of the noise bench (benches/noise.sp): the output noise in 100 kHz centred on f0, an estimate.

Two parts, each from the frozen network of the bench (phase 1 copy xa, phase 2 copy xb), added in rms:
  vn_uvrms = sqrt(vn_ota^2 + vn_sampled^2).

(a) The OTAs' in-band noise. The deck integrates each OTA's input-referred noise over 450-550 kHz
(vi1, vi2); it reaches the output by the filter's gain from that OTA's input at f0. With f << fs the
charge equations read as an active-RC analogue (per period T: a = C5/CA, b = C3/CB, k1 = C1/CA,
k4 = C4/CB; vn1, vn2 on the virtual grounds):
  v1 = (a/s) vo + (1 + k1 + a/s) vn1,    vo = -(k4 + b/s) v1 + (1 + k4 + b/s) vn2,
so with D = s^2 + a k4 s + a b (w0^2 = a b, w0/Q = a k4), at s = j w0:
  G1 = |vo/vn1| = |k4 s + b| |(1 + k1) s + a| / (a k4 w0),   G2 = |vo/vn2| = |(1 + k4) s + b| / (a k4).
The peak gain stands for the whole band (the band's mean of |H|^2 is about 0.8 of it).

(b) The sampled noise. When a switch opens it freezes on its capacitor the noise voltage that the
frozen network holds across it: the switches' thermal noise (kT/C for a lone switch) and the OTAs'
wideband noise. The deck gives the spectrum of each capacitor's differential plate voltage
n = (top - bottom)_p - (top - bottom)_n, the one that moves the differential output (each half's own
also carries common-mode noise of vcm, vcmi and the CMFBs, which the output rejects). The errors:
  phase 1 ends (xa): n5t, C5's transfer (top at g1, bottom at vcm), and n3s, C3's sample of v1;
  phase 2 ends (xb): n5s, C5's sample of vo, and n3t, C3's transfer (top at g2, bottom at vcm).
The two of one instant come from the same network at the same time, so they are correlated; the
deck's spectra p1x and p2x are of x - y, which gives the cross density (x, y) = (S_x + S_y - S_x-y) / 2
(its real part; the imaginary part is odd in f, and its aliases at k fs - f and k fs + f nearly
cancel: left out). The two instants are taken as independent (half a period apart; the network's
noise has a correlation time of ns).
Folding. Period after period, the errors of one instant are the frozen network's noise sampled at
fs, so the sequence's one-sided density at f is the network's summed over the aliases, S(|f - k fs|)
for every integer k. The term k = 0 is the network's in-band noise, which part (a) counts (the OTAs'
and the on switches' noise on the virtual grounds), so the sum here takes the noise that folds into
the band, k >= 1:
  D(f) = sum over k >= 1 of S(k fs - f) + S(k fs + f), up to 100 GHz (checked against 1 THz),
S being a power law between sweep points. What the network holds below the band's first alias
(fs - 550 kHz = 7.45 MHz), the OTAs' flicker noise and what the bench's 100 MOhm DC paths shape below
about 300 Hz, lands at its own frequency, out of the band. For noise white far beyond fs, D is
2 s^2 / fs with s^2 the variance frozen on the plate: that white-sequence form is printed for
comparison (s^2 from 1 kHz to 100 GHz). It counts the low-frequency noise as if it folded, so no band
holds it: from 100 Hz instead of 1 kHz it rises by 0.6% at tt and 2.4% at ff_hot (2026-12-24).
The top: the kit's cap_cmim has 55 mOhm in series with each unit, whose white noise (about 1.1e-11
V/rtHz in these combinations) stands across the plates but charges no capacitor; it passes the
capacitors' own tail near 100 GHz and adds about 0.1% up to 100 GHz, 0.4% up to 1 THz.
Shaping, by the charge equations (meas/capacitors.py's phasing; a = C5/CA, c = C3/CB, d = C4/CB).
Charge kept at g1 in phase 1 gives dv1 = a (x5_end - x5_start), x5 being C5's plate voltage (-vo + n5s
from the sample, n5t at the end); at g2 in phase 2 it gives dvo = -c (x3_end - x3_start), x3 being
-v1 + n3s from the sample, n3t at the end; C4 gives dvo = -d dv1 whenever v1 moves. Cycle n is phase 2
then phase 1. A plate's own frozen noise already holds what the network's noise did at that instant to
the node it samples, so a transfer error joins the state just after its instant, after the samples
taken at it:
  phase 2:  vb[n] = vo[n-1] - c (u1[n-1] - n3s[n-1])          C3 dumps; C5 samples vb[n] (+ n5s[n])
            then vo moves by -c n3t[n]
  phase 1:  dl[n] = a (vb[n] - n5s[n])                          C5 dumps
            u1[n] = v1[n-1] + dl[n]                             C3 samples u1[n] (+ n3s[n])
            r[n]  = vb[n] - c n3t[n] - d dl[n]                  the output read at the end of phase 1
            v1[n] = u1[n] + a n5t[n],  vo[n] = r[n] - d a n5t[n]
transfers() solves these at each frequency for r per unit of each error; a pair (x, y) of densities
D_x, D_y and cross density D_xy gives at the output |Hx|^2 D_x + |Hy|^2 D_y + 2 Re(Hx* Hy) D_xy,
integrated over 450-550 kHz. The capacitors enter as ratios only; the spectra hold the corner's
capacitance. Not counted: the plates' parasitics in the charge at a node (about 1% of C5 and C3).

Capacitors: the units of each capacitor of the caparray that the run simulated (cells.spice in the
run folder, extracted or schematic: cap_cmim devices by their pins NAME_HALF_t, NAME_HALF_b).

Reads, in the run folder: noise.txt (temp_c, vi1_uvrms, vi2_uvrms), noise_NAME.txt (wrdata: frequency
and density in V/rtHz, one sweep for all) and cells.spice. Prints:
  vn_uvrms, vn_ota_uvrms (a), vn_sampled_uvrms (b), g1_ota, g2_ota;
  vn_sampled_p1_uvrms, vn_sampled_p2_uvrms: the two instants' shares of (b);
  vn_sampled_nocov_uvrms: (b) with the cross densities left out;
  vn_sampled_inband_uvrms: the term k = 0 through the charge equations, the in-band noise that part
    (a) counts by its own model (a cross-check of (a); not added);
  vn_sampled_white_uvrms: (b) in the white-sequence form (not used);
  c5s_uv2, c5t_uv2, c3s_uv2, c3t_uv2: the variance frozen on each capacitor's differential plate
    voltage, 1 kHz to 100 GHz; cov_p1_uv2 (n5t with n3s), cov_p2_uv2 (n5s with n3t);
  c5s_halves_uv2 ...: each half's own variance, summed over the halves (not used);
  ktc_c5_uv2, ktc_c3_uv2: 2 kT/C of one half's nominal capacitance, the differential kT/C of a lone
    switch on each half;
  band_high_pct: the change of vn_sampled when the aliases run to 1 THz (1% or more is an error);
  vn_ktc_rule_uvrms: the architecture's old rule of thumb sqrt(10 kT/CA + 10 kT/CB) at the nominal
    unit, for comparison (not in vn_uvrms).
"""
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import MeasureError
from .bench import main, run_file
from .capacitors import FS, UNIT_F, coefficients, read_units
from .waveform import read_wrdata

BOLTZMANN = 1.380649e-23
BAND = (450e3, 550e3)             # Hz, 100 kHz centred on f0
BAND_POINTS = 101                 # over the band, for its integral (2e-5 from 4001 points)
FOLD_POINTS = 11                  # over the band, for the folded densities
SWEEP = (1e3, 100e9)              # Hz, the variances frozen on the plates (printed; the white form)
TOP = 100e9                       # Hz, the highest alias summed
TOP_CHECK = 1e12                  # Hz, the check: vn_sampled may move by less than BAND_CHECK_PCT
BAND_CHECK_PCT = 1.0
POINTS_PER_DECADE = 20            # at least, in every spectrum
DIFFERENTIAL = ("c5t", "c3s", "p1x", "c5s", "c3t", "p2x")
HALVES = tuple(f"{name}_{half}" for name in ("c5t", "c3s", "c5s", "c3t") for half in "pn")
SCALARS = ("temp_c", "vi1_uvrms", "vi2_uvrms")


def read_scalars(path, names=SCALARS):
    """{name: value} of the `name = number` lines of a file; every name must be there once, finite."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasureError(f"{path}:{number}: not a 'name = number' line: {line[:60]!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {name} is not a finite number")
        if name in found:
            raise MeasureError(f"{path}:{number}: {name} is given twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no line for {', '.join(missing)}")
    return found


def read_spectrum(path):
    """(frequency, density) of a wrdata noise spectrum: rising frequency, positive finite density."""
    table = read_wrdata(path, ["density"])
    freq, density = table["time"], table["density"]
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError(f"{path}: the frequency does not rise from above 0")
    if np.any(density < 0):
        raise MeasureError(f"{path}: a noise density below 0")
    return freq, density


def integrate(freq, density, low, high):
    """Integral of density^2 from low to high, each interval taken as a power law (as ngspice does).

    low and high must be points of the sweep, and the sweep must hold POINTS_PER_DECADE a decade there.
    """
    index = []
    for edge in (low, high):
        near = int(np.argmin(abs(np.log(freq / edge))))
        if abs(freq[near] / edge - 1) > 1e-6:
            raise MeasureError(f"the sweep ({freq[0]:g} to {freq[-1]:g} Hz) has no point at {edge:g} Hz")
        index.append(near)
    f = freq[index[0]:index[1] + 1]
    s = density[index[0]:index[1] + 1] ** 2
    if len(f) < 2 or (len(f) - 1) < POINTS_PER_DECADE * math.log10(high / low) * 0.999:
        raise MeasureError(f"the sweep holds under {POINTS_PER_DECADE} points a decade from {low:g} to {high:g} Hz")
    f1, f2, s1, s2 = f[:-1], f[1:], s[:-1], s[1:]
    ratio = f2 / f1
    with np.errstate(divide="ignore", invalid="ignore"):
        k = np.where((s1 > 0) & (s2 > 0), np.log(s2 / s1) / np.log(ratio), 0.0)
        power = np.where(abs(k + 1) < 1e-9, s1 * f1 * np.log(ratio), s1 * f1 / (k + 1) * (ratio ** (k + 1) - 1))
    # an interval with a zero at one end: the trapezoid
    power = np.where((s1 > 0) & (s2 > 0), power, (s1 + s2) / 2 * (f2 - f1))
    return float(np.sum(power))


def ota_gains(units):
    """(G1, G2): the filter's gain at f0 from OTA1's and from OTA2's input, active-RC analogue."""
    a, b, k4, k1 = coefficients(units)
    w0 = math.sqrt(a * b)
    g1 = math.hypot(k4 * w0, b) * math.hypot((1 + k1) * w0, a) / (a * k4 * w0)
    g2 = math.hypot((1 + k4) * w0, b) / (a * k4)
    return g1, g2


def transfers(units, freq):
    """(H5s, H3t, H5t, H3s): the output read at the end of phase 1 per unit of each differential
    plate-voltage error, at each frequency; the equations of the module's text."""
    a, c, d, _ = coefficients(units)
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    result = np.zeros((4, len(freq)), dtype=complex)
    # unknowns vb, dl, u1, r, v1, vo; one column of the right side for each error
    for k, f in enumerate(freq):
        zi = np.exp(-2j * math.pi * f / FS)
        lhs = np.array([
            [1, 0, c * zi, 0, 0, -zi],       # vb = zi vo - c zi u1 + c zi n3s
            [-a, 1, 0, 0, 0, 0],             # dl = a vb - a n5s
            [0, -1, 1, 0, -zi, 0],           # u1 = zi v1 + dl
            [-1, d, 0, 1, 0, 0],             # r = vb - d dl - c n3t
            [0, 0, -1, 0, 1, 0],             # v1 = u1 + a n5t
            [0, 0, 0, -1, 0, 1],             # vo = r - d a n5t
        ], dtype=complex)
        #                 n5s     n3t      n5t      n3s
        rhs = np.array([[0, 0, 0, c * zi],
                        [-a, 0, 0, 0],
                        [0, 0, 0, 0],
                        [0, -c, 0, 0],
                        [0, 0, a, 0],
                        [0, 0, -d * a, 0]], dtype=complex)
        result[:, k] = np.linalg.solve(lhs, rhs)[3]
    return tuple(result)


def folded(freq, density, at, top=TOP, inband=False):
    """One-sided density (V^2/Hz) at the frequencies `at` of the spectrum sampled at fs, summed over
    its aliases k fs - f and k fs + f (k >= 1) up to top; with inband, the term k = 0 alone instead."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    k = np.arange(1, int(top // FS) + 2) * FS
    low = at.min() if inband else k[0] - at.max()
    if low < freq[0] * (1 - 1e-9) or top > freq[-1] * (1 + 1e-9):
        raise MeasureError(f"the sweep ({freq[0]:g} to {freq[-1]:g} Hz) does not hold the aliases from {low:g} to {top:g} Hz")
    if np.sum((freq >= low) & (freq <= top)) < POINTS_PER_DECADE * math.log10(top / low):
        raise MeasureError(f"the sweep holds under {POINTS_PER_DECADE} points a decade from {low:g} to {top:g} Hz")
    if np.any(density <= 0):
        raise MeasureError("a noise density of 0: the power law between sweep points needs it positive")
    log_f, log_s = np.log(freq), 2 * np.log(density)
    result = np.empty(len(at))
    for i, f in enumerate(at):
        aliases = np.array([f]) if inband else np.concatenate([k - f, k + f])
        aliases = aliases[aliases <= top]
        result[i] = np.sum(np.exp(np.interp(np.log(aliases), log_f, log_s)))
    return result


def pair_power(hx, hy, dx, dy, dxy, freq):
    """Output power over the frequencies given (an even grid over the band) of a pair of errors with
    these transfers, one-sided densities and cross density: trapezoid of h* D h."""
    density = abs(hx) ** 2 * dx + abs(hy) ** 2 * dy + 2 * np.real(np.conj(hx) * hy) * dxy
    return float(np.trapezoid(density, freq))


def band_grid(band=BAND, points=BAND_POINTS):
    return np.linspace(band[0], band[1], points)


def sampled_power(units, densities, freq=None):
    """Output power in the band of the two instants' pairs: (phase 1 share, phase 2 share), V^2.

    densities: one-sided densities (V^2/Hz, scalars or arrays on freq) of c5t, c3s and their cross
    density cov_p1 (phase 1), c5s, c3t and cov_p2 (phase 2)."""
    freq = band_grid() if freq is None else freq
    h5s, h3t, h5t, h3s = transfers(units, freq)
    d = densities
    p1 = pair_power(h5t, h3s, d["c5t"], d["c3s"], d["cov_p1"], freq)
    p2 = pair_power(h5s, h3t, d["c5s"], d["c3t"], d["cov_p2"], freq)
    return p1, p2


def white(variances):
    """The densities of white sequences of these variances (and covariances): 2 s^2 / fs."""
    return {name: 2 * value / FS for name, value in variances.items()}


def with_cross(values):
    """values of c5t, c3s, p1x, c5s, c3t, p2x, with the cross terms cov_p1, cov_p2 from the differences."""
    result = dict(values)
    result["cov_p1"] = (values["c5t"] + values["c3s"] - values["p1x"]) / 2
    result["cov_p2"] = (values["c5s"] + values["c3t"] - values["p2x"]) / 2
    return result


def folded_densities(spectra, freq, top=TOP, inband=False):
    """The folded densities and cross densities on freq, summed at FOLD_POINTS across the band and
    interpolated between them (they change by under 1% across it)."""
    coarse = band_grid(points=FOLD_POINTS)
    return with_cross({name: np.interp(freq, coarse, folded(*spectra[name], coarse, top, inband)) for name in DIFFERENTIAL})


def variances(spectra, band=SWEEP):
    """The variances frozen on the differential plate voltages and the two covariances, V^2."""
    var = with_cross({name: integrate(*spectra[name], *band) for name in DIFFERENTIAL})
    for name, x, y in (("cov_p1", "c5t", "c3s"), ("cov_p2", "c5s", "c3t")):
        if abs(var[name]) > math.sqrt(var[x] * var[y]) * (1 + 1e-6):
            raise MeasureError(f"{name}: a covariance above the product of the deviations: the spectra are not of one pair")
    return var


def figures():
    scalars = read_scalars(run_file("noise.txt"))
    spectra = {name: read_spectrum(run_file(f"noise_{name}.txt")) for name in DIFFERENTIAL + HALVES}
    axis = spectra["c5t"][0]
    if any(len(f) != len(axis) or not np.allclose(f, axis, rtol=1e-9) for f, _ in spectra.values()):
        raise MeasureError("the noise spectra were not written on one frequency sweep")
    units = read_units(run_file("cells.spice"))
    tempk = scalars["temp_c"] + 273.15
    if not 150 < tempk < 450:
        raise MeasureError(f"temp_c = {scalars['temp_c']:g} is no corner's temperature")

    g1, g2 = ota_gains(units)
    vn_ota = math.hypot(g1 * scalars["vi1_uvrms"], g2 * scalars["vi2_uvrms"]) * 1e-6

    var = variances(spectra)
    freq = band_grid()
    densities = folded_densities(spectra, freq)
    p1, p2 = sampled_power(units, densities, freq)
    vn_sampled = math.sqrt(p1 + p2)
    nocov = sampled_power(units, densities | {"cov_p1": 0.0, "cov_p2": 0.0}, freq)
    inband = sampled_power(units, folded_densities(spectra, freq, inband=True), freq)
    white_form = sampled_power(units, white(var), freq)
    wider = math.sqrt(sum(sampled_power(units, folded_densities(spectra, freq, top=TOP_CHECK), freq)))
    band_check = 100 * (wider / vn_sampled - 1)
    if abs(band_check) >= BAND_CHECK_PCT:
        raise MeasureError(f"summing the aliases to {TOP_CHECK:g} Hz moves vn_sampled by {band_check:.2f}%: "
                           f"{TOP:g} Hz does not hold the sampled noise")

    kt = BOLTZMANN * tempk
    rule = math.sqrt(10 * kt * (1 / (units["CA"] * UNIT_F) + 1 / (units["CB"] * UNIT_F)))
    result = {"vn_uvrms": 1e6 * math.hypot(vn_ota, vn_sampled), "vn_ota_uvrms": 1e6 * vn_ota,
              "vn_sampled_uvrms": 1e6 * vn_sampled, "g1_ota": g1, "g2_ota": g2,
              "vn_sampled_p1_uvrms": 1e6 * math.sqrt(p1), "vn_sampled_p2_uvrms": 1e6 * math.sqrt(p2),
              "vn_sampled_nocov_uvrms": 1e6 * math.sqrt(sum(nocov)),
              "vn_sampled_inband_uvrms": 1e6 * math.sqrt(sum(inband)),
              "vn_sampled_white_uvrms": 1e6 * math.sqrt(sum(white_form))}
    for name in ("c5s", "c5t", "c3s", "c3t", "cov_p1", "cov_p2"):
        result[f"{name}_uv2"] = 1e12 * var[name]
    for name in ("c5s", "c5t", "c3s", "c3t"):
        halves = sum(integrate(*spectra[f"{name}_{half}"], *SWEEP) for half in "pn")
        result[f"{name}_halves_uv2"] = 1e12 * halves
    result["ktc_c5_uv2"] = 1e12 * 2 * kt / (units["C5"] * UNIT_F)
    result["ktc_c3_uv2"] = 1e12 * 2 * kt / (units["C3"] * UNIT_F)
    result["band_high_pct"] = band_check
    result["vn_ktc_rule_uvrms"] = 1e6 * rule
    return result


if __name__ == "__main__":
    sys.exit(main(figures))
