"""Figures of the tone bench: THD and gain at f0 from held samples, and the running supply current.

Reads tone.txt (clk, differential input, differential output, i(vdda), i(vddd)) from the run folder,
after the deck's log there: a run whose co-simulated sequencer did not load fails (meas/cosim.py).
The window is the 128 clock periods that start at the first rising clock edge after 26 us. The tone
starts at 2 us with a kick (benches/tone.sp, R38) that leaves the ring at f0 (time constant 2 Q / w0
= 3.18 us) 47 dB under the tone at 4 us; by 26 us it lies 106 dB under it, and its leak into the
harmonic bins (about 33 dB under the ring) 25 dB under the harmonics (-114 dBc), so that it moves
THD by less than 0.5 dB in any phase. A tone started plainly needed 40 us for that (the window of 42
to 58 us before the kick): a ring as large as the tone read -74 dBc of THD on a linear filter after
16 us of settling, which the transistors' -77.8 dBc matched (design review R36).
"""
import sys

import numpy as np

from . import MeasureError
from .bench import EARLY, PERIOD, edges, main, supply, table
from .cosim import checked
from .spectrum import thd_dbc, tone_gain_db
from .waveform import mean_over_periods

F0 = 500e3
WINDOW_START = 26e-6
PERIODS = 128


def window(wave, level):
    """(start, read instants, held vin, held vout) of the window: PERIODS reads, 2 ns before each
    falling clock edge (through `level`) after the first rising edge from WINDOW_START on."""
    time = wave["time"]
    rises = edges(time, wave["clk"], level, rising=True)
    rises = rises[rises >= WINDOW_START]
    if not len(rises):
        raise MeasureError(f"no rising clock edge after {WINDOW_START:g} s: is the clock running?")
    start = rises[0]
    falls = edges(time, wave["clk"], level, rising=False)
    instants = falls[(falls > start) & (falls < start + PERIODS * PERIOD)] - EARLY
    if len(instants) != PERIODS:
        raise MeasureError(f"the window holds {len(instants)} clock periods, not {PERIODS}")
    return start, instants, np.interp(instants, time, wave["vin"]), np.interp(instants, time, wave["vout"])


def figures():
    wave = table("tone.txt", ["clk", "vin", "vout", "idda", "iddd"])
    time = wave["time"]
    start, instants, vin, vout = window(wave, supply() / 2)
    # Supply current into the macro: the sources' currents are negative where they deliver.
    idd = -(mean_over_periods(time, wave["idda"], start, PERIOD, PERIODS) + mean_over_periods(time, wave["iddd"], start, PERIOD, PERIODS))
    return {"thd_dbc": thd_dbc(vout, PERIOD, F0), "gain_db": tone_gain_db(vout, vin, PERIOD, F0),
            "vout_pp_mv": (vout.max() - vout.min()) * 1e3, "idd_ma": idd * 1e3}


# the deck includes the sequencer's co-simulation view: a run where it did not load fails first
if __name__ == "__main__":
    sys.exit(main(checked(figures)))
