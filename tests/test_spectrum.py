"""Tests of THD from held samples (R5), tone gain, settling and averaging."""
import math

import numpy as np
import pytest

from meas import MeasureError
from meas.settling import worst_settling
from meas.spectrum import amplitudes, coherent_bins, sfdr_db, thd_dbc, tone_gain_db
from meas.waveform import held_samples, mean_over_periods, read_wrdata

T = 125e-9
F = 500e3


def tone(amplitude, harmonics=(), count=128, offset=0.0):
    n = np.arange(count)
    y = offset + amplitude * np.sin(2 * math.pi * F * T * n + 0.2)
    for k, level in harmonics:
        y = y + level * np.sin(2 * math.pi * k * F * T * n + 0.7 * k)
    return y


def test_thd_of_known_harmonics():
    # 2nd at 1%, 3rd at 0.5% of 0.2 V: THD = 20 log10(sqrt(1e-4 + 2.5e-5)) = -39.03 dBc
    y = tone(0.2, [(2, 0.002), (3, 0.001)], offset=0.6)
    assert thd_dbc(y, T, F) == pytest.approx(20 * math.log10(math.sqrt(1e-4 + 2.5e-5)), abs=0.01)


def test_thd_counts_the_seventh_and_not_the_eighth():
    assert thd_dbc(tone(0.2, [(7, 0.0002)]), T, F) == pytest.approx(-60.0, abs=0.01)
    with pytest.raises(MeasureError):
        thd_dbc(tone(0.2), T, F, harmonics=8)


def test_a_held_staircase_sampled_once_a_period_has_no_images():
    # The continuous staircase of a sampled tone: sampling it once a period at a settled instant gives the
    # samples back, so its THD is that of the samples alone.
    y = tone(0.2, [(3, 0.0002)])
    time = np.arange(len(y) * 10) * T / 10
    staircase = np.repeat(y, 10)
    held = held_samples(time, staircase, 5 * T / 10, T, len(y))
    assert thd_dbc(held, T, F) == pytest.approx(-60.0, abs=0.01)


def test_window_must_hold_whole_cycles():
    with pytest.raises(MeasureError):
        coherent_bins(tone(0.2, count=100), T, F, 3)


def test_tone_gain_and_its_sign():
    x = tone(0.2)
    assert tone_gain_db(0.5 * x, x, T, F) == pytest.approx(-6.0206, abs=1e-3)
    assert tone_gain_db(x, 0.5 * x, T, F) == pytest.approx(+6.0206, abs=1e-3)


def test_missing_tone_fails():
    with pytest.raises(MeasureError):
        tone_gain_db(tone(0.2), np.zeros(128), T, F)


def settling_wave(tau):
    """An output that steps by 0.1 V each half-period and settles exponentially with time constant tau."""
    half = T / 2
    time = np.linspace(0, 8 * half, 8001)
    level, value = 0.0, np.zeros_like(time)
    for k in range(8):
        inside = (time >= k * half) & (time <= (k + 1) * half)
        value[inside] = level + 0.1 * (1 - np.exp(-(time[inside] - k * half) / tau))
        level += 0.1
    return time, value, [(k + 1) * half - half / 100 for k in range(1, 8)]  # ends kept off the jumps


def test_settling_of_a_known_exponential():
    half = T / 2
    for tau in (8e-9, 16e-9):
        time, value, ends = settling_wave(tau)
        lead = half / 100  # each window ends this early, and each phase steps 0.1 V from the last end
        expected = math.exp(-(0.9 * half - lead) / tau) - math.exp(-(half - lead) / tau)
        assert worst_settling(time, value, ends, half, 0.01) == pytest.approx(expected, rel=0.02)


def test_settling_picks_the_worst_phase_in_either_order():
    half = T / 2
    time = np.linspace(0, 2 * half, 2001)
    slow = np.where(time <= half, 0.1 * (1 - np.exp(-time / 10e-9)), 0.1)
    fast = np.where(time <= half, 0.1, 0.1 + 0.1 * (1 - np.exp(-(time - half) / 10e-9)))
    a = worst_settling(time, np.where(time <= half, slow, fast), [half, 2 * half], half, 0.01)
    b = worst_settling(time, np.where(time <= half, slow, 0.1 + 0.1 * (1 - np.exp(-(time - half) / 4e-9))), [half, 2 * half], half, 0.01)
    c = worst_settling(time, np.where(time <= half, 0.1 * (1 - np.exp(-time / 4e-9)), fast), [half, 2 * half], half, 0.01)
    assert a == pytest.approx(b) and a == pytest.approx(c)


def test_settling_needs_a_step():
    time = np.linspace(0, T, 100)
    with pytest.raises(MeasureError):
        worst_settling(time, np.zeros(100), [T / 2], T / 2, 0.01)


def test_mean_over_whole_periods():
    time = np.linspace(0, 10 * T, 10001)
    current = 1e-3 + 0.5e-3 * np.sin(2 * math.pi * time / T)
    assert mean_over_periods(time, current, 2 * T, T, 4) == pytest.approx(1e-3, rel=1e-4)
    assert mean_over_periods(time, 2 * current, 2 * T, T, 4) == pytest.approx(2e-3, rel=1e-4)
    with pytest.raises(MeasureError):
        mean_over_periods(time, current, 8 * T, T, 4)


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1e-9 1.5 1e-9 2.5\n2e-9 1.2 2e-9 2.2\n")
    table = read_wrdata(good, ["a", "b"])
    assert list(table["b"]) == [2, 2.5, 2.2] and list(table["time"]) == [0, 1e-9, 2e-9]
    for text in ("0 1 0 2\n1e-9 x 1e-9 2\n2e-9 1 2e-9 1\n", "0 1\n1 2\n2 3\n", "0 1 0 2\n1e-9 1 2e-9 2\n2e-9 1 3e-9 2\n"):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(MeasureError):
            read_wrdata(bad, ["a", "b"])
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "missing.txt", ["a"])


def test_amplitudes_put_a_tone_on_its_bin_at_its_peak_amplitude():
    # 8 cycles in 128 samples: bin 8 holds 0.2 V, bin 24 (the 3rd) 2 mV; the 0.6 V mean is removed
    spectrum = amplitudes(tone(0.2, [(3, 0.002)], offset=0.6))
    assert len(spectrum) == 65
    assert spectrum[8] == pytest.approx(0.2, rel=1e-9)
    assert spectrum[24] == pytest.approx(0.002, rel=1e-9)
    assert spectrum[0] == pytest.approx(0.0, abs=1e-12)
    assert np.max(np.delete(spectrum, [8, 24])) < 1e-12


@pytest.mark.parametrize("samples", [[0.1, 0.2, 0.3], [0.1, float("nan"), 0.2, 0.3, 0.4], [[0.1, 0.2], [0.3, 0.4]]])
def test_amplitudes_refuse_short_or_garbled_samples(samples):
    with pytest.raises(MeasureError):
        amplitudes(samples)


# ---- SFDR (the model's tone, R-stretch row sfdr) -------------------------------------------
def coherent_tone(amplitude, spurs=(), count=2048, cycles=127, offset=0.0):
    n = np.arange(count)
    y = offset + amplitude * np.sin(2 * math.pi * cycles * n / count + 0.3)
    for k, level in spurs:
        y = y + level * np.sin(2 * math.pi * k * n / count + 0.1 * k)
    return y, cycles / (count * T)


def test_sfdr_of_one_spur():
    # 0.2 V tone, a spur of 0.2 mV at bin 381 (the 3rd harmonic): 60 dB; a spur twice as large, 54 dB
    y, f = coherent_tone(0.2, [(381, 2e-4)], offset=0.6)
    assert sfdr_db(y, T, f) == pytest.approx(60.0, abs=0.01)
    y, f = coherent_tone(0.2, [(381, 4e-4)], offset=0.6)
    assert sfdr_db(y, T, f) == pytest.approx(60.0 - 20 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("levels", [(2e-5, 2e-4), (2e-4, 2e-5)])
def test_sfdr_takes_the_largest_spur_in_either_order(levels):
    y, f = coherent_tone(0.2, [(254, levels[0]), (700, levels[1])])
    assert sfdr_db(y, T, f) == pytest.approx(60.0, abs=0.01)


def test_sfdr_leaves_out_dc_and_reads_a_spur_off_the_harmonics():
    y, f = coherent_tone(0.2, [(5, 2e-3)], offset=0.5)
    assert sfdr_db(y, T, f) == pytest.approx(40.0, abs=0.01)


def test_sfdr_of_a_pure_tone_is_finite():
    y, f = coherent_tone(0.2)
    assert 250 < sfdr_db(y, T, f) <= 300


def test_sfdr_rejects_a_window_that_is_not_coherent():
    y, _ = coherent_tone(0.2)
    with pytest.raises(MeasureError):
        sfdr_db(y, T, 500.3e3)


@pytest.mark.parametrize("bad", [[0.1] * 8, [0.1, float("nan")] * 1024, [[0.1, 0.2]] * 1024])
def test_sfdr_rejects_garbled_samples(bad):
    with pytest.raises(MeasureError):
        sfdr_db(bad, T, F)


def test_sfdr_rejects_a_missing_fundamental():
    y, f = coherent_tone(0.0, [(300, 1e-3)])
    with pytest.raises(MeasureError):
        sfdr_db(y, T, f)
