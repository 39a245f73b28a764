"""Figures of the stress bench (benches/stress.sp): the largest voltage across the oxide of every
boosted device (R26), through the wake-up and a full-swing tone.

Reads stress.txt from the run folder (the vectors of NODES, in that order), after the deck's log
there: a run whose co-simulated sequencer did not load fails (meas/cosim.py). For each device of
DEVICES it takes the largest |v(g) - v(s)|, |v(g) - v(d)| and |v(g) - v(b)| from 0.2 us on (the
bench starts with uic, every node but the drifted plates at 0 while the sequencer's bridges
initialise, which is no state of the macro), and the largest of the three over the whole run.
Prints the table, then: vgs_max_v, vgd_max_v, vgb_max_v (the largest over the devices), vall_max_v
(the whole run's), vdd_v (the highest vdda), margin_mv = 1000 (vdd_v - the largest of vgs, vgd,
vgb), vod_max and vod_min (the differential output over 4.4 to 5.6 us, its points inside that
span: the full-swing tone's trough at 4.45 us and its peak at 5.45 us) and vod_pp_mv, their
difference.
"""
import sys

import numpy as np

from . import MeasureError
from .bench import main, table
from .cosim import checked

# the vectors that benches/stress.sp writes, in its order, by the names that DEVICES uses
NODES = ["vdda", "vcm", "outp", "outn", "v1p", "v1n", "g5p", "g5n", "g3p", "g3n", "bl1", "bl2", "blr",
         "c5pb", "c5nb", "c3pb", "c3nb"]
NODES += [f"{cell}.{node}" for cell in ("xb5p", "xb5n", "xb3p", "xb3n", "xbl1", "xbl2", "xblr") for node in ("cb", "t", "x", "y")]
NODES += ["c5pt", "c3pt", "p1d", "p2d", "rst_int"]     # for reading the worst instants; no figure


def bootsw(cell, g, a, b):
    """A bootstrapped switch (spice/bootsw.spice): gate g, input a, plate b."""
    cb, t, x, y = (f"{cell}.{node}" for node in ("cb", "t", "x", "y"))
    return [(f"{cell}.ms", g, a, b, a, "k: its gate to the plate at closing (k vdda + the step <= vdda)"),
            (f"{cell}.mbi", g, a, cb, cb, "k: g against the boost capacitor's bottom"),
            (f"{cell}.mgc", "vdda", y, g, "0", "g's boosted level, kept off mg"),
            (f"{cell}.mt", g, "vdda", t, t, "g's boosted level against vdda and the top t"),
            (f"{cell}.mp", x, t, g, t, "the phase edges: x against g")]


def boostline(cell, line):
    """A boosted line (spice/boostline.spice): output line, level vcm."""
    cb, t, x, y = (f"{cell}.{node}" for node in ("cb", "t", "x", "y"))
    return [(f"{cell}.mbi", line, "vcm", cb, cb, "the line's boost against the boost capacitor's bottom"),
            (f"{cell}.mgc", "vdda", y, line, "0", "the line's boosted level, kept off mg"),
            (f"{cell}.mt", line, "vdda", t, t, "the line's boosted level against vdda and the top t"),
            (f"{cell}.mp", x, t, line, t, "the phase edges: x against the line")]


# name, gate, source, drain, bulk ("0" is ground), the level that its oxide limits
DEVICES = (bootsw("xb5p", "g5p", "outp", "c5pb") + bootsw("xb5n", "g5n", "outn", "c5nb")
           + bootsw("xb3p", "g3p", "v1p", "c3pb") + bootsw("xb3n", "g3n", "v1n", "c3nb")
           + boostline("xbl1", "bl1") + boostline("xbl2", "bl2") + boostline("xblr", "blr")
           + [("xs5pv", "bl1", "vcm", "c5pb", "vcm", "bl1's boost against C5's bottom plate"),
              ("xs5nv", "bl1", "vcm", "c5nb", "vcm", "bl1's boost against C5's bottom plate"),
              ("xs3pv", "bl2", "vcm", "c3pb", "vcm", "bl2's boost against C3's bottom plate"),
              ("xs3nv", "bl2", "vcm", "c3nb", "vcm", "bl2's boost against C3's bottom plate"),
              ("xr1op", "blr", "vcm", "v1p", "vcm", "blr's boost against integrator 1's output"),
              ("xr1on", "blr", "vcm", "v1n", "vcm", "blr's boost against integrator 1's output"),
              ("xr2op", "blr", "vcm", "outp", "vcm", "blr's boost against integrator 2's output"),
              ("xr2on", "blr", "vcm", "outn", "vcm", "blr's boost against integrator 2's output")])

WINDOW = 0.2e-6            # the devices are judged from here on (strictly after)
VOD = (4.4e-6, 5.6e-6)     # the output's swing: a trough (4.45 us) and a peak (5.45 us) of the full-swing tone


def device_stress(wave, devices=DEVICES, window=WINDOW):
    """{device: (max |vgs|, max |vgd|, max |vgb| after window, the largest of the three over all)}."""
    time = wave["time"]
    late = time > window
    if not np.any(late):
        raise MeasureError(f"the record ends at {time[-1]:g} s, before {window:g} s")
    level = lambda node: 0.0 if node == "0" else wave[node]
    rows = {}
    for name, gate, *others, _ in devices:
        if len(others) != 3:
            raise MeasureError(f"{name}: a device needs gate, source, drain and bulk")
        across = [np.abs(level(gate) - level(node)) for node in others]
        rows[name] = tuple(float(np.max(v[late])) for v in across) + (max(float(np.max(v)) for v in across),)
    return rows


def worst(rows):
    """(figures vgs_max_v, vgd_max_v, vgb_max_v, vall_max_v, and the device that holds each)."""
    if not rows:
        raise MeasureError("no device to judge")
    out, holder = {}, {}
    for k, figure in enumerate(("vgs_max_v", "vgd_max_v", "vgb_max_v", "vall_max_v")):
        name = max(rows, key=lambda device: rows[device][k])
        out[figure], holder[figure] = rows[name][k], name
    return out, holder


def figures_of(wave, devices=DEVICES):
    for name, *nodes, _ in devices:
        missing = [node for node in nodes if node != "0" and node not in wave]
        if missing:
            raise MeasureError(f"{name}: the record holds no {', '.join(missing)}")
    rows = device_stress(wave, devices)
    out, holder = worst(rows)
    time = wave["time"]
    vdd = float(np.max(wave["vdda"]))
    vmax = max(out["vgs_max_v"], out["vgd_max_v"], out["vgb_max_v"])
    span = (time >= VOD[0]) & (time <= VOD[1])
    if not np.any(span) or time[-1] < VOD[1] * (1 - 1e-9):
        raise MeasureError(f"the record (to {time[-1]:g} s) does not hold the output's span {VOD[0]:g} to {VOD[1]:g} s")
    vod = (wave["outp"] - wave["outn"])[span]
    out |= {"vdd_v": vdd, "margin_mv": 1000 * (vdd - vmax),
            "vod_max": float(np.max(vod)), "vod_min": float(np.min(vod)), "vod_pp_mv": 1000 * float(np.max(vod) - np.min(vod))}
    return rows, holder, out


def figures():
    rows, holder, out = figures_of(table("stress.txt", NODES))
    print("device  max|vgs|  max|vgd|  max|vgb| (from 0.2 us)  largest of the three over the whole run (V)")
    for name, values in rows.items():
        print(name, " ".join(f"{value:.6g}" for value in values))
    for figure, name in holder.items():
        print(f"{figure}: {name}")
    return out


# the deck includes the sequencer's co-simulation view: a run where it did not load fails first
if __name__ == "__main__":
    sys.exit(main(checked(figures)))
