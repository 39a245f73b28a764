"""Figures of the level-shifter bench: each shifted line's way into its power-down state while vddd
is absent (R34).

Reads lvlshift.txt (vdda, bias_en_a, clk_en_a, fast_a, rst_a, clk_a and i(vdda)) from the run folder.
vdda ramps up from 0 V at t = 0. A line is in its power-down state while it lies within BAND times
the corner's vdda (SIGNOFF_VDD) of its rail: vss for bias_en, clk_en, fast and clk, vdda for rst.
Each line's figure (NAME_us) is the time from t = 0 after which it stays there to the end of the
record, the band's edge interpolated between samples; lvl_settle_us is the latest of the five. A line
that ends outside its band has no settling time: its NAME_us and lvl_settle_us are not printed (a
line without "=" says which and where it ends), so the row has no value. lvl_end_mv, printed always,
is the largest distance of any line from its power-down rail at the record's end, in mV: a line left
between the rails (a shifter's latch undecided) reads as a figure there.
idda_ua is the mean current into the vdda pin over the record's last TAIL seconds (the source reads
negative when it feeds the macro, so its sign is turned).
"""
import sys

import numpy as np

from . import MeasureError
from .bench import main, supply, table

BAND = 0.1
TAIL = 0.5e-6
START = 1e-9       # ngspice writes no point at t = 0 after uic; the first comes one step later
# shifted line: its rail in power-down, as a fraction of vdda
LINES = {"bias_en": 0.0, "clk_en": 0.0, "fast": 0.0, "rst": 1.0, "clk": 0.0}


def settle_time(time, value, target, band):
    """The time after which |value - target| <= band to the end of the record (time[0] if always).

    The crossing of the band's edge is interpolated between the last sample outside and the next.
    A record that ends outside the band has not settled: MeasureError.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    inside = np.abs(value - target) <= band
    if not inside[-1]:
        raise MeasureError(f"ends {value[-1]:.4g} V, outside {target:.4g} +- {band:.4g} V: not settled")
    outside = np.nonzero(~inside)[0]
    if not len(outside):
        return float(time[0])
    k = outside[-1]
    edge = target + band * np.sign(value[k] - target)
    return float(time[k] + (edge - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k]))


def mean_tail(time, value, tail):
    """The mean of value over the record's last `tail` seconds, by the trapezoid rule on its points."""
    start = time[-1] - tail
    if start < time[0]:
        raise MeasureError(f"the record ({time[-1] - time[0]:g} s) is shorter than the window {tail:g} s")
    keep = time > start
    t = np.concatenate(([start], time[keep]))
    v = np.concatenate(([np.interp(start, time, value)], value[keep]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / tail)


def figures():
    wave = table("lvlshift.txt", ["vdda", *LINES, "idda"])
    time, vdd = wave["time"], supply("VDD")
    if time[0] > START:
        raise MeasureError(f"the record starts at {time[0]:g} s, not at the ramp's start (0 s)")
    if abs(wave["vdda"][-1] - vdd) > 0.01 * vdd:
        raise MeasureError(f"vdda ends at {wave['vdda'][-1]:.4g} V, not at the corner's {vdd:.4g} V")
    result = {"lvl_end_mv": 1e3 * max(abs(wave[name][-1] - rail * vdd) for name, rail in LINES.items()),
              "idda_ua": -mean_tail(time, wave["idda"], TAIL) * 1e6}
    settle, unsettled = {}, []
    for name, rail in LINES.items():
        try:
            settle[f"{name}_us"] = settle_time(time, wave[name], rail * vdd, BAND * vdd) * 1e6
        except MeasureError as why:
            unsettled.append(f"{name} {why}")
    for line in unsettled:
        print(f"not settled: {line}")
    return result | settle | ({} if unsettled else {"lvl_settle_us": max(settle.values())})


if __name__ == "__main__":
    sys.exit(main(figures))
