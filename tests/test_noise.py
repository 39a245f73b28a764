"""Tests of meas/noise.py, the noise bench's figures.

- The shaping of the sampled noise against the charge equations stepped in time, written here a
  second way (plate voltages, phase by phase): their impulse responses, the held-input transfer of
  meas/capacitors.py for C5's sample, and a fixed-seed run of white, correlated errors whose output
  in the band must match the computed power (a swapped covariance sign, a transfer error entered
  before the sample taken at its instant, or a factor of 2 all fall outside).
- The folding of a spectrum at fs against the closed form of a single pole's aliases; for noise
  white far beyond fs it is the white-sequence density 2 s^2 / fs, for noise far below fs nothing.
- The spectrum integral against kT/C: a synthetic single-pole spectrum, and the kit's lone switch in
  tests/cases/ktc_switch.sp run in ngspice.
- The capacitor reader on an extracted cells.spice, and the OTA gains of the header's units.
- A whole run folder made here, and inputs that must fail: missing, garbled, not on one sweep.
"""
import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import MeasureError, capacitors, noise

CASES = Path(__file__).parent / "cases"
HEADER_UNITS = dict(CA=37, CB=24, C1=7, C3=10, C4=5.1607, C5=13, CF=30)   # spice/integrators.spice
KT300 = noise.BOLTZMANN * 300.15
FS = capacitors.FS


def approx(expected, rel):
    """pytest.approx with no absolute tolerance (its default, 1e-12, would swallow these figures)."""
    return pytest.approx(expected, rel=rel, abs=0)


def steps(units, n5s, n3t, n5t, n3s, n3t_first=False):
    """vo read at the end of phase 1 of each cycle, the charge equations stepped phase by phase with
    the differential plate-voltage errors: x5, C5's plate voltage, is -vo + n5s once sampled and n5t
    at the end of its transfer (ideal 0); x3 is -v1 + n3s once sampled and n3t at the end of its
    transfer. Charge kept at g1: dv1 = a (x5_end - x5_start); at g2: dvo = -c (x3_end - x3_start);
    C4: dvo = -d dv1. A transfer error joins after the samples taken at its instant, unless
    n3t_first (a deliberately wrong order, to show that the test sees it)."""
    a, c, d, _ = capacitors.coefficients(units)
    v1 = vo = 0.0
    x3 = 0.0
    out = np.empty(len(n5s))
    for n in range(len(n5s)):
        vo -= c * (0.0 - x3)             # phase 2: C3 dumps into INT2
        if n3t_first:
            vo -= c * n3t[n]
        x5 = -vo + n5s[n]                # C5 samples vo at the end of phase 2
        if not n3t_first:
            vo -= c * n3t[n]             # C3's transfer error, frozen at that instant
        step = a * (0.0 - x5)            # phase 1: C5 dumps into INT1
        v1 += step
        vo -= d * step
        x3 = -v1 + n3s[n]                # C3 samples v1 at the end of phase 1
        out[n] = vo                      # the output read then
        step = a * (n5t[n] - 0.0)        # C5's transfer error, frozen at that instant
        v1 += step
        vo -= d * step
    return out


def dtft(sequence, freq):
    n = np.arange(len(sequence))
    return np.array([np.sum(sequence * np.exp(-2j * math.pi * f / FS * n)) for f in freq])


@pytest.mark.parametrize("which", range(4))
def test_transfers_are_the_stepped_charge_equations(which):
    freq = np.array([100e3, 450e3, 497e3, 500e3, 550e3, 1.3e6, 3.9e6])
    impulse = [np.zeros(3000) for _ in range(4)]     # n5s, n3t, n5t, n3s
    impulse[which][0] = 1.0
    expected = dtft(steps(HEADER_UNITS, *impulse), freq)
    got = noise.transfers(HEADER_UNITS, freq)[which]
    assert np.allclose(got, expected, rtol=1e-9, atol=1e-12)


def test_c5_sample_enters_as_a_held_input_would():
    """C5's sampled error n5s enters integrator 1 in phase 1 as C1's charge of a held input does:
    a n5s = -g (1 - z^-1) vin, so H5s = -(a / g) H_held / (1 - z^-1) (meas/capacitors.py)."""
    a, _, _, g = capacitors.coefficients(HEADER_UNITS)
    for f in (300e3, 500e3, 700e3):
        zi = np.exp(-2j * math.pi * f / FS)
        held = capacitors.transfer(HEADER_UNITS, f)[1]
        assert noise.transfers(HEADER_UNITS, [f])[0][0] == approx(-(a / g) * held / (1 - zi), rel=1e-9)


# variances of the size that the bench reads at tt (V^2), with its covariances
VARIANCES = dict(c5t=1.07e-8, c3s=2.80e-8, cov_p1=-1.26e-8, c5s=3.04e-8, c3t=1.10e-8, cov_p2=1.27e-8)


def band_power_of_a_run(out, skip=2000):
    """Power of a sequence at fs in 450-550 kHz, from its periodogram (one-sided: 2 |X|^2 / (N fs))."""
    y = out[skip:]
    spectrum = 2 * abs(np.fft.rfft(y)) ** 2 / (len(y) * FS)
    f = np.fft.rfftfreq(len(y), 1 / FS)
    inside = (f >= noise.BAND[0]) & (f <= noise.BAND[1])
    return float(np.sum(spectrum[inside]) * FS / len(y))


@pytest.fixture(scope="module")
def white_run():
    rng = np.random.default_rng(20261224)
    count = 2 ** 19

    def pair(var_x, var_y, cov):
        return np.linalg.cholesky([[var_x, cov], [cov, var_y]]) @ rng.standard_normal((2, count))

    n5t, n3s = pair(VARIANCES["c5t"], VARIANCES["c3s"], VARIANCES["cov_p1"])
    n5s, n3t = pair(VARIANCES["c5s"], VARIANCES["c3t"], VARIANCES["cov_p2"])
    return n5s, n3t, n5t, n3s


def test_band_power_of_white_correlated_errors(white_run):
    """6550 periodogram bins in the band: the run's power is within about 1.2% (1 sigma) of the mean."""
    computed = sum(noise.sampled_power(HEADER_UNITS, noise.white(VARIANCES)))
    run = band_power_of_a_run(steps(HEADER_UNITS, *white_run))
    assert run == approx(computed, rel=0.04)
    # what the test would see of the likely mistakes: each lies over twice the tolerance away
    flipped = sum(noise.sampled_power(HEADER_UNITS, noise.white(VARIANCES | {"cov_p1": -VARIANCES["cov_p1"], "cov_p2": -VARIANCES["cov_p2"]})))
    assert abs(flipped / run - 1) > 0.08
    assert abs(band_power_of_a_run(steps(HEADER_UNITS, *white_run, n3t_first=True)) / computed - 1) > 0.08


def test_each_instant_alone(white_run):
    n5s, n3t, n5t, n3s = white_run
    zero = np.zeros_like(n5s)
    p1, p2 = noise.sampled_power(HEADER_UNITS, noise.white(VARIANCES))
    assert band_power_of_a_run(steps(HEADER_UNITS, zero, zero, n5t, n3s)) == approx(p1, rel=0.05)
    assert band_power_of_a_run(steps(HEADER_UNITS, n5s, n3t, zero, zero)) == approx(p2, rel=0.05)


def test_white_density_is_two_variance_over_fs():
    """A white error with a flat transfer of 1 gives 2 s^2 / fs over the band."""
    freq = noise.band_grid()
    one = np.ones(len(freq), dtype=complex)
    density = noise.white({"x": 4e-8})["x"]
    assert density == approx(2 * 4e-8 / FS, rel=1e-12)
    assert noise.pair_power(one, 0 * one, density, 0.0, 0.0, freq) == approx(density * 100e3, rel=1e-12)


def lorentzian(freq, resistance, capacitance, temp_k=300.15):
    """One-sided density (V/rtHz) across C behind R: 4 k T R / (1 + (f / fc)^2)."""
    fc = 1 / (2 * math.pi * resistance * capacitance)
    return np.sqrt(4 * noise.BOLTZMANN * temp_k * resistance / (1 + (freq / fc) ** 2))


def sweep(low=100.0, high=1e12, per_decade=50):
    decades = round(math.log10(high / low))
    return low * 10 ** (np.arange(decades * per_decade + 1) / per_decade)


def test_integral_of_a_single_pole_is_kt_over_c():
    freq = sweep()
    r, c = 130.0, 1.82e-12
    fc = 1 / (2 * math.pi * r * c)
    got = noise.integrate(freq, lorentzian(freq, r, c), *noise.SWEEP)
    expected = KT300 / c * 2 / math.pi * (math.atan(noise.SWEEP[1] / fc) - math.atan(noise.SWEEP[0] / fc))
    assert got == approx(expected, rel=1e-4)
    assert got == approx(KT300 / c, rel=0.01)


def test_integral_of_a_power_law_is_exact():
    freq = sweep(per_decade=20)
    assert noise.integrate(freq, freq ** -0.5, 1e3, 1e6) == approx(math.log(1e3), rel=1e-12)
    assert noise.integrate(freq, freq ** -1.0, 1e3, 1e6) == approx(1e-3 - 1e-6, rel=1e-12)


def aliases_of_a_pole(f, fc, s0=1.0):
    """Sum over k != 0 of s0 / (1 + ((f - k fs) / fc)^2): the closed form of all k less the term k = 0."""
    a, x = fc / FS, f / FS
    every = a * math.pi * np.sinh(2 * math.pi * a) / (np.cosh(2 * math.pi * a) - np.cos(2 * math.pi * x))
    return s0 * (every - 1 / (1 + (f / fc) ** 2))


@pytest.mark.parametrize("fc", [3e6, 30e6, 300e6])
def test_folding_of_a_single_pole(fc):
    freq, at = sweep(), noise.band_grid(points=11)
    density = lorentzian(freq, 1.0, 1 / (2 * math.pi * fc))
    s0 = 4 * noise.BOLTZMANN * 300.15
    expected = aliases_of_a_pole(at, fc, s0)
    # the aliases above 100 GHz, left out: about (2 / pi) fc / 100 GHz of the sum
    assert noise.folded(freq, density, at) == approx(expected, rel=1e-3 + 0.7 * fc / 100e9)
    assert noise.folded(freq, density, at, inband=True) == approx(density[0] ** 2 / (1 + (at / fc) ** 2), rel=1e-3)


def test_folding_of_wideband_noise_is_the_white_form_and_of_slow_noise_nothing():
    freq, at = sweep(), noise.band_grid(points=11)
    wide = lorentzian(freq, 100.0, 1.82e-12)       # 875 MHz
    var = noise.integrate(freq, wide, *noise.SWEEP)
    assert noise.folded(freq, wide, at) == approx(noise.white({"x": var})["x"], rel=0.01)
    slow = lorentzian(freq, 1e6, 1 / (2 * math.pi * 1e6 * 10e3))   # 10 kHz, as much variance as flicker holds
    var = noise.integrate(freq, slow, *noise.SWEEP)
    assert np.all(noise.folded(freq, slow, at) < 0.01 * noise.white({"x": var})["x"])


def test_folding_needs_the_aliases_in_the_sweep():
    with pytest.raises(MeasureError, match="aliases"):
        noise.folded(sweep(high=1e10), np.ones(401) * 1e-8, noise.band_grid(points=3))
    with pytest.raises(MeasureError, match="points a decade"):
        noise.folded(sweep(per_decade=10), np.ones(101) * 1e-8, noise.band_grid(points=3))


def test_integral_needs_its_edges_and_enough_points():
    freq = sweep(low=1e3, high=1e9)
    with pytest.raises(MeasureError, match="no point at"):
        noise.integrate(freq, lorentzian(freq, 130, 1.82e-12), *noise.SWEEP)
    coarse = sweep(per_decade=10)
    with pytest.raises(MeasureError, match="points a decade"):
        noise.integrate(coarse, lorentzian(coarse, 130, 1.82e-12), *noise.SWEEP)


def test_lone_switch_deck_gives_kt_over_c(tmp_path):
    """tests/cases/ktc_switch.sp in ngspice with the kit: 1.82 pF behind a resistor is kT/C within
    0.5%, behind the kit's on switch 1.00 to 1.06 kT/C (1.03 on 2026-12-24: the header says why)."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (tmp_path / ".spiceinit").write_text(
        f"set ng_nomodcheck\nsetcs sourcepath = ( $sourcepath {kit / 'models'} )\n"
        f"osdi {kit / 'osdi' / 'psp103.osdi'}\n")
    shutil.copy(CASES / "ktc_switch.sp", tmp_path)
    run = subprocess.run(["ngspice", "-b", "ktc_switch.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    c = 1.82e-12
    resistor = noise.integrate(*noise.read_spectrum(tmp_path / "ktc_r.txt"), *noise.SWEEP)
    switch = noise.integrate(*noise.read_spectrum(tmp_path / "ktc_sw.txt"), *noise.SWEEP)
    assert resistor == approx(KT300 / c, rel=0.005)
    assert 1.0 < switch / (KT300 / c) < 1.06


def test_units_of_an_extracted_array():
    got = noise.read_units(CASES / "noise_cells.spice")
    rectangle = capacitors.mim(15.26, 7.01) / capacitors.UNIT_F
    expected = dict(CA=4, CB=3, C1=1, C3=2, C4=1 + rectangle, C5=2, CF=1)
    assert got.keys() == expected.keys()
    for name, value in expected.items():
        assert got[name] == approx(value, rel=1e-9)


def test_units_of_the_schematic_array():
    assert noise.read_units("spice/caparray.spice") == approx(capacitors.read_units("spice/caparray.spice"), rel=1e-6)


def test_units_that_must_fail(tmp_path):
    text = (CASES / "noise_cells.spice").read_text()
    cases = {"no_array.spice": text.replace("caparray", "otherarray"),
             "no_c3.spice": "\n".join(line for line in text.splitlines() if "c3_" not in line.split(" cap_cmim")[0]),
             "halves.spice": text.replace("X20 c3_n_t c3_n_b cap_cmim l=9.6u w=9.6u\n", ""),
             "no_size.spice": text.replace("X21 c4_p_t c4_p_b cap_cmim l=9.6u w=9.6u", "X21 c4_p_t c4_p_b cap_cmim")}
    for name, body in cases.items():
        (tmp_path / name).write_text(body)
        with pytest.raises(MeasureError):
            noise.read_units(tmp_path / name)
    with pytest.raises(MeasureError, match="no such file"):
        noise.read_units(tmp_path / "absent.spice")


def test_ota_gains_of_the_header_units():
    """The deck's own figures before the gains moved here (tt, 2026-12-24): g1_ota 8.4462, g2_ota 8.2632."""
    g1, g2 = noise.ota_gains(HEADER_UNITS)
    assert g1 == pytest.approx(8.4462, abs=1e-4)
    assert g2 == pytest.approx(8.2632, abs=1e-4)


# ---- a whole run folder ---------------------------------------------------------------------

def write_spectrum(path, freq, density):
    path.write_text("".join(f" {f:.8e}  {s:.8e} \n" for f, s in zip(freq, density)))


def run_folder_unit():
    """The variance, 1 kHz to 100 GHz, of the run folder's spectral shape: a pole at 300 MHz behind 1 Ohm."""
    freq = sweep()
    return noise.integrate(freq, lorentzian(freq, 1.0, 1 / (2 * math.pi * 300e6)), *noise.SWEEP)


def run_folder(path, variances=VARIANCES, halves=4.0, vi=(3.7, 3.8), temp_c=27.0):
    """A run folder whose spectra are single poles at 300 MHz holding the given variances (over all
    frequencies), the pairs' difference spectra holding var(x) + var(y) - 2 cov, and each half's own
    spectrum `halves` times the differential's over two."""
    freq = sweep()
    shape = lorentzian(freq, 1.0, 1 / (2 * math.pi * 300e6))
    unit = run_folder_unit()

    def spectrum(name, var):
        write_spectrum(path / f"noise_{name}.txt", freq, shape * math.sqrt(var / unit))

    v = variances
    for name in ("c5t", "c3s", "c5s", "c3t"):
        spectrum(name, v[name])
        for half in "pn":
            spectrum(f"{name}_{half}", halves * v[name] / 2)
    spectrum("p1x", v["c5t"] + v["c3s"] - 2 * v["cov_p1"])
    spectrum("p2x", v["c5s"] + v["c3t"] - 2 * v["cov_p2"])
    (path / "noise.txt").write_text(f"temp_c = {temp_c}\nvi1_uvrms = {vi[0]}\nvi2_uvrms = {vi[1]}\n")
    shutil.copy("spice/caparray.spice", path / "cells.spice")


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_figures_of_a_run_folder(run_dir):
    run_folder(run_dir)
    got = noise.figures()
    units = capacitors.read_units("spice/caparray.spice")
    for name in ("c5t", "c3s", "c5s", "c3t", "cov_p1", "cov_p2"):
        assert got[f"{name}_uv2"] == approx(1e12 * VARIANCES[name], rel=1e-6)
        if not name.startswith("cov"):
            assert got[f"{name}_halves_uv2"] == approx(4e12 * VARIANCES[name], rel=1e-6)
    # the spectra are single poles at 300 MHz: their folding in closed form
    freq = noise.band_grid()
    shape = aliases_of_a_pole(freq, 300e6, 4 * noise.BOLTZMANN * 300.15) / run_folder_unit()
    diffs = {"p1x": VARIANCES["c5t"] + VARIANCES["c3s"] - 2 * VARIANCES["cov_p1"],
             "p2x": VARIANCES["c5s"] + VARIANCES["c3t"] - 2 * VARIANCES["cov_p2"]}
    densities = noise.with_cross({name: shape * value for name, value in (VARIANCES | diffs).items() if not name.startswith("cov")})
    sampled = math.sqrt(sum(noise.sampled_power(units, densities)))
    assert got["vn_sampled_uvrms"] == approx(1e6 * sampled, rel=2e-3)
    assert got["vn_sampled_white_uvrms"] == approx(1e6 * math.sqrt(sum(noise.sampled_power(units, noise.white(VARIANCES)))), rel=1e-6)
    nocov = noise.sampled_power(units, densities | {"cov_p1": 0.0, "cov_p2": 0.0})
    assert got["vn_sampled_nocov_uvrms"] == approx(1e6 * math.sqrt(sum(nocov)), rel=2e-3)
    g1, g2 = noise.ota_gains(units)
    assert got["vn_ota_uvrms"] == approx(math.hypot(3.7 * g1, 3.8 * g2), rel=1e-6)
    assert got["vn_uvrms"] == approx(math.hypot(got["vn_ota_uvrms"], got["vn_sampled_uvrms"]), rel=1e-9)
    assert got["vn_sampled_p1_uvrms"] ** 2 + got["vn_sampled_p2_uvrms"] ** 2 == approx(got["vn_sampled_uvrms"] ** 2, rel=1e-9)
    assert got["vn_ktc_rule_uvrms"] == pytest.approx(142.71, abs=0.01)   # the deck's figure at 27 C
    assert got["ktc_c5_uv2"] == approx(1e12 * 2 * KT300 / (13 * capacitors.UNIT_F), rel=1e-9)
    assert 0 < got["band_high_pct"] < 0.3      # the aliases from 100 GHz to 1 THz of a 300 MHz pole: 0.2%


def test_main_prints_the_figures(run_dir, capsys):
    run_folder(run_dir)
    assert noise.main(noise.figures) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert {"vn_uvrms", "vn_ota_uvrms", "vn_sampled_uvrms", "vn_ktc_rule_uvrms", "c5s_uv2", "c3t_uv2"} <= lines.keys()


@pytest.mark.parametrize("damage", ["missing_spectrum", "garbled_spectrum", "nan_spectrum", "missing_scalar",
                                    "garbled_scalar", "missing_scalars", "other_sweep", "short_sweep",
                                    "missing_cells", "impossible_covariance", "band_not_held"])
def test_damaged_run_folders_fail(run_dir, capsys, damage):
    run_folder(run_dir)
    if damage == "missing_spectrum":
        (run_dir / "noise_c3t.txt").unlink()
    elif damage == "garbled_spectrum":
        shutil.copy(CASES / "noise_spectrum_garbled.txt", run_dir / "noise_c5s.txt")
    elif damage == "nan_spectrum":
        shutil.copy(CASES / "noise_spectrum_nan.txt", run_dir / "noise_p1x.txt")
    elif damage == "missing_scalar":
        shutil.copy(CASES / "noise_scalars_missing.txt", run_dir / "noise.txt")
    elif damage == "garbled_scalar":
        shutil.copy(CASES / "noise_scalars_garbled.txt", run_dir / "noise.txt")
    elif damage == "missing_scalars":
        (run_dir / "noise.txt").unlink()
    elif damage == "other_sweep":
        freq = sweep(per_decade=40)
        write_spectrum(run_dir / "noise_c3s_n.txt", freq, lorentzian(freq, 100, 1e-12))
    elif damage == "short_sweep":
        freq = sweep(low=1e3, high=1e10)
        for name in noise.DIFFERENTIAL + noise.HALVES:
            write_spectrum(run_dir / f"noise_{name}.txt", freq, lorentzian(freq, 100, 1e-12))
    elif damage == "missing_cells":
        (run_dir / "cells.spice").unlink()
    elif damage == "impossible_covariance":
        run_folder(run_dir, VARIANCES | {"cov_p2": -3 * VARIANCES["cov_p2"]})   # |cov| over sx sy
    elif damage == "band_not_held":
        for name in noise.DIFFERENTIAL:     # a white floor to 1 THz under every spectrum
            freq, density = noise.read_spectrum(run_dir / f"noise_{name}.txt")
            write_spectrum(run_dir / f"noise_{name}.txt", freq, np.sqrt(density ** 2 + 3e-11 ** 2))
    assert noise.main(noise.figures) == 1
    error = capsys.readouterr().err
    assert "error:" in error
    if damage == "band_not_held":
        assert "1 THz" in error or "1e+12 Hz" in error
    if damage == "impossible_covariance":
        assert "covariance" in error
