"""THD and gain of a tone from the held output, sampled once a clock period (R5).

Sampling the held output once a period folds nothing onto the harmonics; the staircase's images at
fs - f0 and fs + f0 would otherwise land on the 15th and 17th harmonic bins. The window holds a whole
number of cycles of the tone, so each harmonic falls on its own bin with no leakage.
"""
import numpy as np

from . import MeasureError


def amplitudes(samples):
    """Peak amplitude of each DFT bin k = 0 .. N/2 (frequency k / (N T)) of the samples, their mean removed."""
    y = np.asarray(samples, dtype=float)
    if y.ndim != 1 or len(y) < 4 or not np.all(np.isfinite(y)):
        raise MeasureError("the spectrum needs at least 4 finite samples")
    return np.abs(np.fft.rfft(y - y.mean())) * 2 / len(y)


def coherent_bins(samples, period, frequency, harmonics):
    """Amplitude of the tone's harmonics 1..harmonics (peak, in the samples' unit)."""
    spectrum = amplitudes(samples)
    cycles = len(samples) * period * frequency
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError(f"the window holds {cycles:.4f} cycles of the tone, not a whole number")
    if harmonics * frequency * period >= 0.5:
        raise MeasureError(f"harmonic {harmonics} lies at or above half the sampling rate")
    return [float(spectrum[int(round(cycles)) * k]) for k in range(1, harmonics + 1)]


def thd_dbc(samples, period, frequency, harmonics=7):
    """Power of harmonics 2..harmonics against the fundamental, in dBc."""
    bins = coherent_bins(samples, period, frequency, harmonics)
    if bins[0] == 0:
        raise MeasureError("the fundamental is zero")
    distortion = np.sqrt(np.sum(np.square(bins[1:])))
    if distortion == 0:
        return -400.0
    return float(20 * np.log10(distortion / bins[0]))


def tone_gain_db(output, stimulus, period, frequency):
    """Output fundamental against input fundamental, in dB."""
    out = coherent_bins(output, period, frequency, 1)[0]
    into = coherent_bins(stimulus, period, frequency, 1)[0]
    if into == 0 or out == 0:
        raise MeasureError("the tone is missing at the input or the output")
    return float(20 * np.log10(out / into))


def sfdr_db(samples, period, frequency):
    """Spurious-free dynamic range: the fundamental against the largest other bin from 1 to half the
    sampling rate (DC, the offset, left out), in dB. The window must hold a whole number of cycles,
    so every spur falls on its own bin. A spectrum whose spurs are all below 1e-15 of the
    fundamental (a numerically pure tone) reads 300 dB."""
    y = np.asarray(samples, dtype=float)
    if y.ndim != 1 or len(y) < 16 or not np.all(np.isfinite(y)):
        raise MeasureError("the spectrum needs at least 16 finite samples")
    cycles = len(y) * period * frequency
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1 or frequency * period >= 0.5:
        raise MeasureError(f"the window holds {cycles:.4f} cycles of the tone, not a whole number below half the rate")
    spectrum = np.abs(np.fft.rfft(y - y.mean()))
    k = int(round(cycles))
    fundamental = spectrum[k]
    if not fundamental > 1e-9 * np.max(spectrum):
        raise MeasureError("the record holds no tone at that frequency")
    spurs = np.delete(spectrum[1:], k - 1)
    spur = max(float(np.max(spurs)), 1e-15 * fundamental)
    return float(20 * np.log10(fundamental / spur))
