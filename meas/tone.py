"""Figures of the tone bench: THD and gain at f0 from held samples, and the running supply current.

Reads tone.txt (clk, differential input, differential output, i(vdda), i(vddd)) from the run folder,
after the deck's log there: a run whose co-simulated sequencer did not load fails (meas/cosim.py).
The window is the 128 clock periods that start at the first rising clock edge after 42 us: the tone
starts at 2 us, and the ring that its start leaves at f0 (time constant 2 Q / w0 = 3.18 us) has
fallen by 110 dB by then. With 16 us of settling (e^-5, the first window) that decaying ring alone
read as -74 dBc of THD on a linear filter (the model, 2026-12-24), which the transistors' -77.8 dBc
matched at 400 and 800 mVpp and at reltol 1e-3 and 1e-4 (design review R36).
"""
import sys

import numpy as np

from . import MeasureError
from .bench import EARLY, PERIOD, edges, main, supply, table
from .cosim import checked
from .spectrum import thd_dbc, tone_gain_db
from .waveform import mean_over_periods

F0 = 500e3
WINDOW_START = 42e-6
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
