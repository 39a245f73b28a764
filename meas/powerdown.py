"""Figure of the power-down bench: the mean current into vdda, vddd, iref and vcm (R7).

Reads pd.txt (clk, i(vdda), i(vddd), i(viref), i(vcms)) from the run folder. Each pin's mean over
16 whole clock periods from the first rising edge after 1 us; the figure adds their magnitudes, so
that no pin's current can cancel another's.
"""
import sys

from .bench import PERIOD, first_rise, main, table
from .waveform import mean_over_periods

START = 1e-6
PERIODS = 16


def figures():
    wave = table("pd.txt", ["clk", "idda", "iddd", "iref", "ivcm"])
    time = wave["time"]
    start = first_rise(time, wave["clk"], START)
    means = {name: mean_over_periods(time, wave[name], start, PERIOD, PERIODS) for name in ("idda", "iddd", "iref", "ivcm")}
    return {"ipd_ua": sum(abs(value) for value in means.values()) * 1e6} | {f"{name}_ua": value * 1e6 for name, value in means.items()}


if __name__ == "__main__":
    sys.exit(main(figures))
