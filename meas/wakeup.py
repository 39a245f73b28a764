"""Figures of the wake-up bench (R3, R4, R13).

Reads wakeup.txt (clk, pd, ready, outp, outn and the four virtual grounds) from the run folder.
The output is read as the receiver reads it: held samples 2 ns before clk falls (the end of phase 1).
cm_settle_us is the first such read after which every read of the output common mode stays within
10 mV of its final value; cm_glitch_mv is the largest excursion of the continuous common mode after
ready, between reads (switch edges), printed so that it is seen, not judged.
Final values are the means of held samples (2 ns before clk falls) over the last 4 clock periods;
out_cm_offset_mv is the final output common mode less vdda / 2, the level of the vcm pin's source (R30).
"""
import sys

import numpy as np

from . import MeasureError
from .bench import EARLY, PERIOD, edges, main, supply, table

CM_BAND = 10e-3


def settle_time(reads, value, final, band, after):
    """The first read at or after `after` from which every read has |value - final| within band."""
    reads, value = np.asarray(reads), np.asarray(value)
    keep = reads >= after
    reads, value = reads[keep], value[keep]
    if not len(reads):
        raise MeasureError("no read after the start")
    outside = np.nonzero(np.abs(value - final) > band)[0]
    if not len(outside):
        return float(reads[0])
    if outside[-1] + 1 >= len(reads):
        raise MeasureError("the common mode has not settled by the end of the record")
    return float(reads[outside[-1] + 1])


def figures():
    wave = table("wakeup.txt", ["clk", "pd", "ready", "outp", "outn", "g1p", "g1n", "g2p", "g2n"])
    time, level = wave["time"], supply() / 2
    pd_fall = edges(time, wave["pd"], level, rising=False)
    if len(pd_fall) != 1:
        raise MeasureError(f"pd falls {len(pd_fall)} times, not once")
    # The supplies start at full value (uic), so ready may twitch before the power-down reset takes hold.
    ready_rise = edges(time, wave["ready"], level, rising=True)
    ready_rise = ready_rise[ready_rise > pd_fall[0]]
    if len(ready_rise) != 1:
        raise MeasureError(f"ready rises {len(ready_rise)} times after pd falls, not once")
    falls = edges(time, wave["clk"], level, rising=False) - EARLY
    tail = falls[-4:]
    if len(tail) < 4 or tail[0] < ready_rise[0]:
        raise MeasureError("the record ends too soon after ready")
    cm = (wave["outp"] + wave["outn"]) / 2
    final = {name: float(np.mean(np.interp(tail, time, value))) for name, value in
             (("cm", cm), ("vg1", (wave["g1p"] + wave["g1n"]) / 2), ("vg2", (wave["g2p"] + wave["g2n"]) / 2))}
    at_ready = falls[falls >= ready_rise[0]]
    if not len(at_ready):
        raise MeasureError("no held sample after ready")
    at = at_ready[0]
    pick = lambda value: float(np.interp(at, time, value))
    cm_reads = np.interp(falls, time, cm)
    after_ready = time >= at
    return {"ready_us": (ready_rise[0] - pd_fall[0]) * 1e6,
            "cm_settle_us": (settle_time(falls, cm_reads, final["cm"], CM_BAND, pd_fall[0]) - pd_fall[0]) * 1e6,
            "cm_glitch_mv": float(np.max(np.abs(cm[after_ready] - final["cm"]))) * 1e3,
            "out_cm_err_mv": abs(pick(cm) - final["cm"]) * 1e3,
            "vg1_cm_err_mv": abs(pick((wave["g1p"] + wave["g1n"]) / 2) - final["vg1"]) * 1e3,
            "vg2_cm_err_mv": abs(pick((wave["g2p"] + wave["g2n"]) / 2) - final["vg2"]) * 1e3,
            "vout_diff_mv": abs(pick(wave["outp"] - wave["outn"])) * 1e3,
            "out_cm_offset_mv": (final["cm"] - supply("VDD") / 2) * 1e3}


if __name__ == "__main__":
    sys.exit(main(figures))
