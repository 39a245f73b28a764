"""Figures of the switch bench (benches/switch.sp): the switch network's on-resistance, boost and rst
line (R19, R25, R26, R27).

Reads switch.txt from the run folder: the nodes of NODES, then the gds of each device of DEVICES, in
that order. The OTA outputs step by va = 0, 0.1, 0.2, 0.3 V every two clock periods from 1.5 us;
each step is read in its second period at mid-phase: phase 1 at 1656 ns + k 250 ns, phase 2 at
1719 ns + k 250 ns (k = 0 to 3). At each read the phase's own boosted line (p1d, p2d) must be
high and the other low.
Figures (ron in ohm = 1 / gds over the four steps; boost as (gate - channel) / vdda):
  ron_b5_max/min, ron_b3_max/min  the bootstrapped bottom-plate switches (both halves)
  ron_v5_max, ron_v3_max          the bottom-plate switches to vcm on bl1, bl2
  ron_t5_max, ron_t3_max          the top-plate switches of the p half (NMOS on p1 or p2)
  rc_c5_ns, rc_c3_ns              the largest series R of a path (bottom switch plus top switch of the
                                  same phase) times its capacitor: C5 13, C3 10 units of 140 fF
  k_boot_min/max                  gate less input of the four bootstrapped switches, over vdda
  k_line_min/max                  bl1 and bl2 less vcm, over vdda
  vgs_close_max_v                 the largest gate less plate voltage of a boosted switch at its
                                  closing: its gate at its own read, the plate at the level it held
                                  in the other phase
  g_b5_us, g_b3_us, g_v5_us, g_v3_us    conductance of the p half at va = 0, for the AC benches (R27)
  lvl_boot_v, lvl_boot3_v, lvl_bl1_v, lvl_bl2_v   gate less channel at va = 0: the AC benches' levels
  pd_boost_max_v                  the highest boosted node from 0.1 us to the end of power-down
  first_k_bl1                     bl1 less vcm on the first p1d after clk_en, over vdda
  rst_k_start, rst_k_end, rst_droop_mv   the rst line over the 0.75 us of reset
  ron_rst_end_ohm                 an output reset switch (xr2op) at the end of reset
Each node is read once a step, at one phase's read (READ_NODES: the OTA outputs at phase 2, v1 and vcm
at phase 1), and vdda once, at 1 us. The reads are printed first, under the names that the deck's
measures had (g_b3p_0, v_vcm_0, pd_bl1, ...), then the figures.
"""
import sys

import numpy as np

from . import MeasureError
from .bench import main, table

# the nodes that benches/switch.sp writes, in its order
NODES = ["vdda", "vcm", "outp", "outn", "v1p", "v1n", "g5p", "g5n", "g3p", "g3n", "bl1", "bl2", "blr", "p1d", "p2d"]

# name (as its gds column), short name (in the reads' names), gate, source, drain, bulk (as in
# spice/integrators.spice and, for the bootstrapped switches, their device ms in spice/bootsw.spice),
# the phase of its read, what it limits
DEVICES = [
    ("xb3p", "b3p", "g3p", "v1p", "c3pb", "v1p", "p1", "ron_b3: C3's bottom plate to v1 (bootsw)"),
    ("xb3n", "b3n", "g3n", "v1n", "c3nb", "v1n", "p1", "ron_b3"),
    ("xs5pv", "v5p", "bl1", "vcm", "c5pb", "vcm", "p1", "ron_v5: C5's bottom plate to vcm on bl1"),
    ("xs5nv", "v5n", "bl1", "vcm", "c5nb", "vcm", "p1", "ron_v5"),
    ("xs5pt2", "t5p2", "p1", "g1p", "c5pt", "vss", "p1", "ron_t5: C5's top plate to the virtual ground"),
    ("xs3pt1", "t3p1", "p1", "vcmi", "c3pt", "vss", "p1", "ron_t3: C3's top plate to vcmi"),
    ("xb5p", "b5p", "g5p", "outp", "c5pb", "outp", "p2", "ron_b5: C5's bottom plate to vo (bootsw)"),
    ("xb5n", "b5n", "g5n", "outn", "c5nb", "outn", "p2", "ron_b5"),
    ("xs3pv", "v3p", "bl2", "vcm", "c3pb", "vcm", "p2", "ron_v3: C3's bottom plate to vcm on bl2"),
    ("xs3nv", "v3n", "bl2", "vcm", "c3nb", "vcm", "p2", "ron_v3"),
    ("xs5pt1", "t5p1", "p2", "vcmi", "c5pt", "vss", "p2", "ron_t5: C5's top plate to vcmi"),
    ("xs3pt2", "t3p2", "p2", "g2n", "c3pt", "vss", "p2", "ron_t3: C3's top plate to the virtual ground"),
    ("xr2op", "rop", "blr", "vcm", "outp", "vcm", "rst", "ron_rst_end_ohm: the output reset switch"),
]
COLUMNS = NODES + [row[0] for row in DEVICES]
SHORT = {row[0]: row[1] for row in DEVICES}

READ = {"p1": 1656e-9, "p2": 1719e-9}    # mid-phase of the second period of the first step
STEP = 250e-9                            # two clock periods a step
STEPS = 4                                # va = 0, 0.1, 0.2, 0.3 V
PHASE_LINE = {"p1": "p1d", "p2": "p2d"}  # the boosted phase that is high at each read, the other low
# each node's read a step: the gates and lines at their own phase, the OTA outputs at phase 2 (the
# level a bottom plate holds from phase 2), v1 and vcm at phase 1
READ_NODES = [("g3p", "p1"), ("g3n", "p1"), ("bl1", "p1"), ("g5p", "p2"), ("g5n", "p2"), ("bl2", "p2"),
              ("outp", "p2"), ("outn", "p2"), ("v1p", "p1"), ("v1n", "p1"), ("vcm", "p1")]
VDD_AT = 1e-6
PD = (0.1e-6, 505e-9)                    # power-down window (clk_en rises at 505 ns)
PD_NODES = ["bl1", "bl2", "blr", "g5p", "g5n", "g3p", "g3n"]
FIRST_P1D = 656e-9                       # mid-phase of the first p1d after clk_en
RST = (565e-9, 1253e-9)                  # the rst line near the start and at the end of reset

# capacitor (F), and its paths: (bottom switch, top switch) that conduct in the same phase
PATHS = {"rc_c5_ns": (13 * 140e-15, [("xb5p", "xs5pt1"), ("xb5n", "xs5pt1"), ("xs5pv", "xs5pt2"), ("xs5nv", "xs5pt2")]),
         "rc_c3_ns": (10 * 140e-15, [("xb3p", "xs3pt1"), ("xb3n", "xs3pt1"), ("xs3pv", "xs3pt2"), ("xs3nv", "xs3pt2")])}
# bootstrapped switches: gate less input (the channel's own level)
BOOTS = [(gate, source) for name, _, gate, source, *_ in DEVICES if name.startswith("xb")]
LINES = ["bl1", "bl2"]                   # the boosted lines, against vcm
# at a closing: a boosted gate against the level its plate held in the other phase (vcm for the
# bootstrapped switches' plates, the n half's OTA output for the lines' plates)
CLOSING = [("g5p", "vcm"), ("g5n", "vcm"), ("g3p", "vcm"), ("g3n", "vcm"), ("bl1", "outn"), ("bl2", "v1n")]


def reads_of(wave):
    """The record read at the bench's instants, under the deck's measures' names."""
    time = wave["time"]
    last = READ["p2"] + (STEPS - 1) * STEP
    if time[0] > PD[0] or time[-1] < last:
        raise MeasureError(f"the record runs from {time[0]:g} to {time[-1]:g} s, not over {PD[0]:g} to {last:g} s")
    at = lambda name, instant: float(np.interp(instant, time, wave[name]))
    vdd = at("vdda", VDD_AT)
    if not vdd > 0:
        raise MeasureError(f"vdda reads {vdd:g} V")
    for phase in READ:
        for k in range(STEPS):
            for own, line in PHASE_LINE.items():
                if (at(line, READ[phase] + k * STEP) > vdd / 2) != (own == phase):
                    raise MeasureError(f"{line} is {'low' if own == phase else 'high'} at the {phase} read of step {k}: the reads are off phase")
    reads = {"vdd_v": vdd}
    for k in range(STEPS):
        for name, short, *_, phase, _ in DEVICES:
            if phase in READ:
                reads[f"g_{short}_{k}"] = at(name, READ[phase] + k * STEP)
        for node, phase in READ_NODES:
            reads[f"v_{node}_{k}"] = at(node, READ[phase] + k * STEP)
    inside = (time >= PD[0]) & (time <= PD[1])
    if not np.any(inside):
        raise MeasureError(f"no point of the record from {PD[0]:g} to {PD[1]:g} s")
    for node in PD_NODES:
        reads[f"pd_{node}"] = float(np.max(wave[node][inside]))
    reads |= {"first_bl1": at("bl1", FIRST_P1D), "first_vcm": at("vcm", FIRST_P1D),
              "rst_start": at("blr", RST[0]), "rst_end": at("blr", RST[1]), "rst_vcm": at("vcm", RST[1]),
              "g_rop_end": at("xr2op", RST[1])}
    for name, value in reads.items():
        if name.startswith("g_") and not value > 0:
            raise MeasureError(f"{name} reads gds {value:g} S: the switch does not conduct")
    return reads


def figures_of(reads):
    vdd, steps = reads["vdd_v"], range(STEPS)
    v = lambda node, k: reads[f"v_{node}_{k}"]
    ron = {name: [1 / reads[f"g_{SHORT[name]}_{k}"] for k in steps] for name in SHORT if name != "xr2op"}
    over = lambda names: [r for name in names for r in ron[name]]
    out = {"ron_b5_max": max(over(["xb5p", "xb5n"])), "ron_b5_min": min(over(["xb5p", "xb5n"])),
           "ron_b3_max": max(over(["xb3p", "xb3n"])), "ron_b3_min": min(over(["xb3p", "xb3n"])),
           "ron_v5_max": max(over(["xs5pv", "xs5nv"])), "ron_v3_max": max(over(["xs3pv", "xs3nv"])),
           "ron_t5_max": max(over(["xs5pt1", "xs5pt2"])), "ron_t3_max": max(over(["xs3pt1", "xs3pt2"]))}
    for figure, (farad, paths) in PATHS.items():
        out[figure] = 1e9 * farad * max(ron[bottom][k] + ron[top][k] for bottom, top in paths for k in steps)
    boot = [(v(gate, k) - v(source, k)) / vdd for gate, source in BOOTS for k in steps]
    line = [(v(name, k) - v("vcm", k)) / vdd for name in LINES for k in steps]
    out |= {"k_boot_min": min(boot), "k_boot_max": max(boot), "k_line_min": min(line), "k_line_max": max(line),
            "vgs_close_max_v": max(v(gate, k) - v(plate, k) for gate, plate in CLOSING for k in steps),
            "g_b5_us": 1e6 * reads["g_b5p_0"], "g_b3_us": 1e6 * reads["g_b3p_0"],
            "g_v5_us": 1e6 * reads["g_v5p_0"], "g_v3_us": 1e6 * reads["g_v3p_0"],
            "lvl_boot_v": v("g5p", 0) - v("outp", 0), "lvl_boot3_v": v("g3p", 0) - v("v1p", 0),
            "lvl_bl1_v": v("bl1", 0) - v("vcm", 0), "lvl_bl2_v": v("bl2", 0) - v("vcm", 0),
            "pd_boost_max_v": max(reads[f"pd_{node}"] for node in PD_NODES),
            "first_k_bl1": (reads["first_bl1"] - reads["first_vcm"]) / vdd,
            "rst_k_start": (reads["rst_start"] - reads["rst_vcm"]) / vdd,
            "rst_k_end": (reads["rst_end"] - reads["rst_vcm"]) / vdd,
            "rst_droop_mv": 1000 * (reads["rst_start"] - reads["rst_end"]),
            "ron_rst_end_ohm": 1 / reads["g_rop_end"]}
    return out


def figures():
    reads = reads_of(table("switch.txt", COLUMNS))
    return reads | figures_of(reads)


if __name__ == "__main__":
    sys.exit(main(figures))
