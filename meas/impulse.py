"""Figures of the impulse bench: f0, Q, offset, gain at f0, selectivity and settling.

Reads impulse.txt (clk, differential input, differential output, ready) from the run folder.
Between ready's rise and the pulse the output rings freely from the release (R16): ring_mv is that
ring's amplitude at the first sample after ready, fitted with the pole pair that the impulse gives.
"""
import sys

import numpy as np

from . import MeasureError
from .bench import EARLY, PERIOD, edges, main, supply, table
from .ringfit import fit_ringing, response_gain_db, ring_at, selectivity_db, tail_mean
from .settling import worst_settling
from .waveform import held_samples

F0 = 500e3


def settling_phases(falls, rises, pulse_read, record_end):
    """Ends of the phases that settling is judged on: from the phase after the one that holds the
    pulse's falling edge (which ends one period after the pulse's read, give or take rounding) on.
    The margin of a quarter period keeps a phase end that ties with that instant out, either way."""
    ends = np.sort(np.concatenate([falls, rises])) - EARLY
    return ends[(ends > pulse_read + 1.25 * PERIOD) & (ends < record_end)]


RING_SAMPLES = 192                  # 24 us of reads after the pulse: the specification's fit


def pulse_response(vin, vout, samples=RING_SAMPLES):
    """(index of the pulse sample, output from it on, input less its baseline from it on) of held
    samples that hold one input pulse sample, and the given count of samples from it, by default the
    192 of 24 us (a transient that stopped early leaves fewer, and fails here).
    The model bench (meas/model.py) takes its impulse through this too, so both fit the same way."""
    vin, vout = np.asarray(vin, dtype=float), np.asarray(vout, dtype=float)
    if vin.shape != vout.shape or vin.ndim != 1 or len(vin) < 10 or not np.all(np.isfinite(vin) & np.isfinite(vout)):
        raise MeasureError("the pulse response needs equal, finite input and output sample rows")
    baseline = np.median(vin[: len(vin) // 10])
    pulse = np.nonzero(np.abs(vin - baseline) > 0.5 * np.max(np.abs(vin - baseline)))[0]
    if len(pulse) != 1 or np.max(np.abs(vin - baseline)) < 1e-3:
        raise MeasureError(f"the input holds {len(pulse)} pulse samples, not one")
    start = pulse[0]
    response = vout[start:]
    if len(response) < samples:
        raise MeasureError(f"only {len(response)} samples after the pulse; {samples * PERIOD * 1e6:g} us "
                           f"needs {samples}")
    return start, response, vin[start:] - baseline


def held_response(wave, level, samples=RING_SAMPLES):
    """(read instants, held vout, index of the pulse's read, held vin less its baseline) of a record:
    reads 2 ns before each falling clock edge (through `level`); the pulse is the one read whose
    input stands out from the baseline (the median of the first tenth) by more than half the largest
    (pulse_response)."""
    time = wave["time"]
    falls = edges(time, wave["clk"], level, rising=False)
    if len(falls) < 100:
        raise MeasureError(f"only {len(falls)} clock periods in the record")
    instants = falls - EARLY
    vin = np.interp(instants, time, wave["vin"])
    vout = np.interp(instants, time, wave["vout"])
    start, _, _ = pulse_response(vin, vout, samples)
    return instants, vout, start, vin - np.median(vin[: len(vin) // 10])


def ring_figures(samples):
    """f0 and Q alone, fitted to the first `samples` reads from the pulse on (the pulse's own read
    left out, as in figures): the model bench's shorter transistor impulse (meas/modelbench.py)."""
    wave = table("impulse.txt", ["clk", "vin", "vout", "ready"])
    _, vout, start, _ = held_response(wave, supply() / 2, samples)
    f0, q, _, _, _ = fit_ringing(vout[start:start + samples][1:], PERIOD)
    return {"f0_khz": f0 / 1e3, "q": q, "ring_samples": samples}


def figures():
    wave = table("impulse.txt", ["clk", "vin", "vout", "ready"])
    time = wave["time"]
    instants, vout, start, vin = held_response(wave, supply() / 2)
    falls = instants + EARLY
    rises = edges(time, wave["clk"], supply() / 2, rising=True)
    response = vout[start:]
    stimulus = vin[start:]
    f0, q, _, _, equilibrium = fit_ringing(response[1:], PERIOD)
    ready = edges(time, wave["ready"], supply() / 2, rising=True)
    ready = ready[ready < instants[start]]
    if not len(ready):
        raise MeasureError("ready does not rise before the pulse")
    window = vout[(instants > ready[-1]) & (np.arange(len(instants)) < start)]
    if len(window) < 8:
        raise MeasureError(f"only {len(window)} samples between ready and the pulse; the ring needs 8")
    ring, _ = ring_at(window, PERIOD, f0, q)
    vos = tail_mean(response, PERIOD, F0)
    quiet = response - vos
    gain = response_gain_db(quiet, stimulus, PERIOD, F0)
    away = [response_gain_db(quiet, stimulus, PERIOD, f) for f in (250e3, 1e6)]
    ends = settling_phases(falls, rises, instants[start], time[-1])
    settle = worst_settling(time, wave["vout"], ends, PERIOD / 2, 1e-3)
    return {"f0_khz": f0 / 1e3, "q": q, "vos_mv": vos * 1e3, "vos_fit_mv": equilibrium * 1e3, "gain_db": gain,
            "rej_db": selectivity_db(gain, away), "settle_pct": settle * 100, "ring_samples": len(response),
            "ring_mv": ring * 1e3, "ring_window": len(window)}


if __name__ == "__main__":
    sys.exit(main(figures))
