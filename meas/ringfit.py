"""f0, Q and offset from the ringing of an impulse response (R1), and the spectrum of that response.

The held output samples obey y[n] + b1 y[n-1] + b2 y[n-2] = c once the input is quiet. A least-squares
fit of b1, b2 and c gives the pole z = r exp(j theta) and, through s = ln(z) / T, the ringing's
f0 = |s| / (2 pi) and Q = |s| / (2 |Re s|). The constant c carries the offset, so an offset does
not bend f0 or Q.
"""
import numpy as np

from . import MeasureError


def fit_ringing(samples, period):
    """(f0 in Hz, Q, b1, b2, equilibrium) of held samples after the input is quiet."""
    y = np.asarray(samples, dtype=float)
    if y.ndim != 1 or len(y) < 8 or not np.all(np.isfinite(y)):
        raise MeasureError("the ring fit needs at least 8 finite samples")
    rows = np.column_stack([-y[1:-1], -y[:-2], np.ones(len(y) - 2)])
    (b1, b2, c), *_ = np.linalg.lstsq(rows, y[2:], rcond=None)
    roots = np.roots([1.0, b1, b2])
    if abs(roots[0].imag) < 1e-12 or not 0 < b2 < 1:
        raise MeasureError(f"the samples do not ring as a stable pole pair (b1 = {b1:.4g}, b2 = {b2:.4g})")
    s = np.log(roots[np.argmax(roots.imag)]) / period
    if 1 + b1 + b2 == 0:
        raise MeasureError("the fitted pole pair sits at z = 1")
    return abs(s) / (2 * np.pi), abs(s) / (2 * -s.real), b1, b2, c / (1 + b1 + b2)


def tail_mean(samples, period, frequency, cycles=2):
    """The mean of the last whole cycles of the ringing frequency: the output offset once it has rung down."""
    per_cycle = 1.0 / (frequency * period)
    count = int(round(cycles * per_cycle))
    if count < 2 or count > len(samples):
        raise MeasureError(f"the tail mean needs {count} samples and has {len(samples)}")
    return float(np.mean(np.asarray(samples, dtype=float)[-count:]))


def dft(samples, period, frequency):
    """The discrete-time Fourier transform of a sample sequence at one frequency."""
    y = np.asarray(samples, dtype=float)
    return complex(np.sum(y * np.exp(-2j * np.pi * frequency * period * np.arange(len(y)))))


def response_gain_db(output, stimulus, period, frequency):
    """20 log10 |Y / X| at one frequency, from the offset-free output and the input's held samples."""
    x = dft(stimulus, period, frequency)
    if abs(x) == 0:
        raise MeasureError("the stimulus has no content at that frequency")
    y = dft(output, period, frequency)
    if abs(y) == 0:
        raise MeasureError("the response has no content at that frequency")
    return 20 * np.log10(abs(y) / abs(x))


def selectivity_db(gain_at_f0, gains_away):
    """The lesser attenuation away from f0: min over the given frequencies of gain(f0) - gain(f)."""
    if not gains_away:
        raise MeasureError("selectivity needs at least one frequency away from f0")
    return min(gain_at_f0 - gain for gain in gains_away)


def ring_at(samples, period, f0, q):
    """Amplitude at the first sample, and equilibrium, of a free ring whose pole pair is known (f0, Q).

    y[n] = e + r^n (B cos(theta n) + C sin(theta n)) with r and theta from s = ln(z) / T: a linear
    least-squares fit of e, B and C, so that a ring of a few samples, or none, still reads (R16).
    """
    y = np.asarray(samples, dtype=float)
    if y.ndim != 1 or len(y) < 6 or not np.all(np.isfinite(y)):
        raise MeasureError("the ring amplitude needs at least 6 finite samples")
    if not (f0 > 0 and q > 0.5):
        raise MeasureError(f"no ringing pole pair at f0 = {f0:.4g} Hz, Q = {q:.4g}")
    w0 = 2 * np.pi * f0
    sigma = -w0 / (2 * q)
    n = np.arange(len(y))
    decay = np.exp(sigma * period * n)
    theta = np.sqrt(w0 ** 2 - sigma ** 2) * period
    rows = np.column_stack([np.ones(len(y)), decay * np.cos(theta * n), decay * np.sin(theta * n)])
    (e, b, c), *_ = np.linalg.lstsq(rows, y, rcond=None)
    return float(np.hypot(b, c)), float(e)
