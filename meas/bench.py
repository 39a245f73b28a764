"""What the whole-macro benches share: the run folder, the clock's edges and the held samples."""
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasureError
from .waveform import read_wrdata

PERIOD = 125e-9
EARLY = 2e-9        # a held sample is taken this long before the clock edge that ends its phase


def run_file(name):
    """A file that the deck wrote in the run folder ($SIGNOFF_DIR, else the working folder)."""
    return Path(os.environ.get("SIGNOFF_DIR", ".")) / name


def supply(name="VDDD"):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise MeasureError(f"SIGNOFF_{name} is not set: run this through signoff, or set it")
    return float(value)


def edges(time, clock, level, rising):
    """Times where the clock crosses level upwards (rising) or downwards, interpolated."""
    above = clock > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    return time[index] + (level - clock[index]) * (time[index + 1] - time[index]) / (clock[index + 1] - clock[index])


def first_rise(time, clock, after):
    """The first rising edge of the clock at or after `after`, at mid-supply."""
    rises = edges(time, clock, supply() / 2, rising=True)
    rises = rises[rises >= after]
    if not len(rises):
        raise MeasureError(f"no rising clock edge after {after:g} s: is the clock running?")
    return rises[0]


def table(name, columns):
    return read_wrdata(run_file(name), columns)


def report(figures):
    """Print figures as `name = value` lines, the form that signoff reads."""
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
        print(f"{name} = {value:.6g}")


def main(function):
    try:
        report(function())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
