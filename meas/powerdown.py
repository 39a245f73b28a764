"""Figures of the power-down bench: the mean current into each pin in power-down, and their sum (R7, R21).

Reads pd.txt (clk, i(vdda), i(vddd), i(viref), i(vcms)) from the run folder. Each pin's mean over
16 whole clock periods from the first rising edge after 1 us, as the current into the macro's pin:
the supply sources and the vcm source (vdda, vddd, vcms) read negative when they feed the macro, so
their sign is turned; viref sits in series with the iref pin and reads positive into it. ipd_ua adds
the four magnitudes, so that no pin's current can cancel another's.
"""
import sys

from .bench import PERIOD, first_rise, main, table
from .waveform import mean_over_periods

START = 1e-6
PERIODS = 16
# pin name: (column of pd.txt, sign that turns the recorded current into the current into the pin)
PINS = {"vdda": ("idda", -1.0), "vddd": ("iddd", -1.0), "iref": ("iref", +1.0), "vcm": ("ivcm", -1.0)}


def figures():
    wave = table("pd.txt", ["clk", "idda", "iddd", "iref", "ivcm"])
    time = wave["time"]
    start = first_rise(time, wave["clk"], START)
    into = {pin: sign * mean_over_periods(time, wave[column], start, PERIOD, PERIODS) * 1e6
            for pin, (column, sign) in PINS.items()}
    return {"ipd_ua": sum(abs(value) for value in into.values())} | {f"{pin}_ua": value for pin, value in into.items()}


if __name__ == "__main__":
    sys.exit(main(figures))
