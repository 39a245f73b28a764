"""Writes the short records that tests/test_switch.py reads, in the form of ngspice's wrdata (a time
column before each vector), with their known answers stated below.

Run from the project's root: python3 tests/cases/switch_records.py

switch_known.txt (meas/switch.py's COLUMNS): vdda 1.2 V; at each step k's phase-1 read (1656 ns +
k 250 ns) p1d is high and p2d low, at its phase-2 read (1719 ns + k 250 ns) the reverse. Each
device's gds is given at its own phase's reads (below) and is 1 nS at the other phase's: reading
at the wrong phase gives 1 GOhm.
  ron (ohm) at k = 0..3: xb5p 100 110 120 130, xb5n 105 115 125 140 -> ron_b5_max 140, min 100;
  xb3p 90 95 99 93, xb3n 80 85 97 88 -> ron_b3_max 99, min 80; xs5pv 200 210 220 230, xs5nv
  240 250 260 270 -> ron_v5_max 270; xs3pv 300 280 260 240, xs3nv 190 195 198 199 -> ron_v3_max
  300; xs5pt1 150 151 152 153, xs5pt2 160 170 180 190 -> ron_t5_max 190; xs3pt1 50 60 70 80,
  xs3pt2 75 65 55 45 -> ron_t3_max 80.
  rc_c5_ns: the largest path is xs5nv 270 + xs5pt2 190 at k = 3, 1.82 pF x 460 ohm = 0.8372 ns
  (the bootstrapped paths read at most 140 + 153); rc_c3_ns: xs3pv 300 + xs3pt2 75 at k = 0,
  1.40 pF x 375 ohm = 0.525 ns.
  Levels at each read: vcm 0.6 (0.61 at the phase-2 reads: vcm is read at phase 1), outp 0.6 + va,
  outn 0.6 - va (0.01 more at the phase-1 reads), v1p 0.6 + va, v1n 0.6 - va with va = 0, 0.1, 0.2,
  0.3; g5p = outp + 0.8, g5n = outn + 0.84 (phase 2), g3p = v1p + 0.78, g3n = v1n + 0.79 (phase 1):
  k_boot_min 0.78 / 1.2 =
  0.65, max 0.84 / 1.2 = 0.7; bl1 1.5 (phase 1), bl2 1.44 (phase 2): k_line 0.84 / 1.2 = 0.7 and
  0.9 / 1.2 = 0.75 (bl2 less vcm at phase 1, 0.6).
  vgs_close_max_v (gates at their reads, vcm at phase 1, outn at phase 2, v1n at phase 1): g5p
  less vcm at k = 3, 1.1; g3p less vcm at k = 3, 1.08; bl1 less outn at k = 3, 1.5 - 0.3 = 1.2 (1.19
  with outn read at phase 1); bl2 less v1n at k = 3, 1.44 - 0.3 = 1.14 -> 1.2.
  g_b5_us 10000, g_b3_us 11111.1, g_v5_us 5000, g_v3_us 3333.33; lvl_boot_v 0.8, lvl_boot3_v
  0.78, lvl_bl1_v 0.9, lvl_bl2_v 0.84.
  Power-down (0.1 to 0.505 us): g3n peaks at 0.05 V at 0.3 us, every other boosted node 0;
  pd_boost_max_v 0.05. At 656 ns bl1 1.44 V, vcm 0.6: first_k_bl1 0.7. blr 1.38 V at 565 ns and
  1.35 V at 1253 ns, vcm 0.6 there: rst_k_start 0.65, rst_k_end 0.625, rst_droop_mv 30;
  xr2op's gds 2 mS at 1253 ns: ron_rst_end_ohm 500.
switch_offphase.txt: switch_known.txt with p1d high at the phase-2 read of step 2 (must fail).
switch_garbled.txt: switch_known.txt with a row cut short (must fail).
"""
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))
from meas.switch import COLUMNS, READ, STEP  # noqa: E402


def write(path, time, columns):
    path.write_text("\n".join(" ".join(f"{t:.10e} {c[k]:.10e}" for c in columns) for k, t in enumerate(time)) + "\n")


def switch_known():
    ron = {"xb5p": [100, 110, 120, 130], "xb5n": [105, 115, 125, 140], "xb3p": [90, 95, 99, 93], "xb3n": [80, 85, 97, 88],
           "xs5pv": [200, 210, 220, 230], "xs5nv": [240, 250, 260, 270], "xs3pv": [300, 280, 260, 240],
           "xs3nv": [190, 195, 198, 199], "xs5pt1": [150, 151, 152, 153], "xs5pt2": [160, 170, 180, 190],
           "xs3pt1": [50, 60, 70, 80], "xs3pt2": [75, 65, 55, 45]}
    phase = {"xb5p": "p2", "xb5n": "p2", "xb3p": "p1", "xb3n": "p1", "xs5pv": "p1", "xs5nv": "p1", "xs3pv": "p2",
             "xs3nv": "p2", "xs5pt1": "p2", "xs5pt2": "p1", "xs3pt1": "p1", "xs3pt2": "p2"}
    reads = {(p, k): READ[p] + k * STEP for p in ("p1", "p2") for k in range(4)}
    time = np.unique(np.concatenate([[0.0, 0.1e-6, 0.3e-6, 505e-9, 565e-9, 656e-9, 1e-6, 1253e-9, 2505e-9],
                                     list(reads.values())]))
    wave = {name: np.zeros(len(time)) for name in COLUMNS}
    at = lambda t: int(np.argmin(np.abs(time - t)))
    wave["vdda"][:] = 1.2
    wave["vcm"][:] = 0.6
    for name in ("outp", "outn", "v1p", "v1n"):
        wave[name][:] = 0.6
    for (p, k), t in reads.items():
        i, va = at(t), 0.1 * k
        wave["p1d" if p == "p1" else "p2d"][i] = 1.2
        wave["vcm"][i] = 0.6 if p == "p1" else 0.61
        wave["outp"][i], wave["outn"][i], wave["v1p"][i], wave["v1n"][i] = 0.6 + va, 0.6 - va, 0.6 + va, 0.6 - va
        if p == "p1":
            wave["outn"][i] += 0.01     # outn differs between the phases' reads (vgs_close reads it at phase 2)
        if p == "p2":
            wave["g5p"][i], wave["g5n"][i], wave["bl2"][i] = 0.6 + va + 0.8, 0.6 - va + 0.84, 1.44
        else:
            wave["g3p"][i], wave["g3n"][i], wave["bl1"][i] = 0.6 + va + 0.78, 0.6 - va + 0.79, 1.5
        for name, values in ron.items():
            wave[name][i] = 1 / values[k] if phase[name] == p else 1e-9
    wave["g3n"][at(0.3e-6)] = 0.05
    wave["bl1"][at(656e-9)] = 1.44
    wave["blr"][at(565e-9)], wave["blr"][at(1253e-9)] = 1.38, 1.35
    wave["xr2op"][at(1253e-9)] = 2e-3
    return time, [wave[name] for name in COLUMNS]


def main():
    time, columns = switch_known()
    write(HERE / "switch_known.txt", time, columns)
    p1d = columns[COLUMNS.index("p1d")].copy()
    p1d[int(np.argmin(np.abs(time - (READ["p2"] + 2 * STEP))))] = 1.2
    write(HERE / "switch_offphase.txt", time, columns[:COLUMNS.index("p1d")] + [p1d] + columns[COLUMNS.index("p1d") + 1:])
    text = (HERE / "switch_known.txt").read_text().splitlines()
    text[4] = " ".join(text[4].split()[:-2])
    (HERE / "switch_garbled.txt").write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
