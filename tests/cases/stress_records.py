"""Writes the short records that tests/test_stress.py reads, in the form of ngspice's wrdata (a time
column before each vector), with their known answers stated below.

Run from the project's root: python3 tests/cases/stress_records.py

stress_known.txt (meas/stress.py's NODES): every node at 0.6 V and vdda at 1.2 V, but
  - at 0.1 us bl2 is 2.2 V (before the 0.2 us window: only the whole run's figure sees it, 1.6 V);
  - at 0.2 us exactly, blr is 2.0 V (the window is strict: no figure from 0.2 us on sees it);
  - at 0.5 us xb3n.x is 1.25 V and g3n -0.1 V: xb3n.mp (gate x, source t, drain g3n, bulk t) reads
    |vgs| 0.65, |vgd| 1.35, |vgb| 0.65; xb3n.mt (gate g3n, source vdda) |vgs| 1.3;
  - at 0.7 us xb5p.x is 1.2 V and g5p -0.05 V: xb5p.mp reads |vgd| 1.25 and xb5p.mt |vgs| 1.25 (less
    than xb3n.mp and xb3n.mt);
  - outp = 0.6 + s, outn = 0.6 - s with s = 0.3 at 4.0 us (before the span), 0.1 at 4.4 us,
    -0.05 at 5 us, 0.08 at 5.4 us, 0.02 at 5.6 us and -0.3 at 6 us (after the span): vod_max 0.2,
    vod_min -0.1, vod_pp_mv 300.
  So vgs_max_v 1.3 (xb3n.mt), vgd_max_v 1.35 (xb3n.mp), vgb_max_v 1.2 (mgc: vdda to ground), vall_max_v 1.6,
  vdd_v 1.2, margin_mv -150.
stress_short.txt: stress_known.txt ending at 5.4 us, before the output's span ends (must fail).
stress_garbled.txt: stress_known.txt with one value written as "nan(0x7)" (must fail).
stress_missing.txt: stress_known.txt without its last vector (must fail).
"""
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))
from meas.stress import NODES  # noqa: E402


def write(path, time, columns):
    path.write_text("\n".join(" ".join(f"{t:.10e} {c[k]:.10e}" for c in columns) for k, t in enumerate(time)) + "\n")


def stress_known():
    time = np.array([0.0, 0.1e-6, 0.2e-6, 0.3e-6, 0.5e-6, 0.7e-6, 1e-6, 4.0e-6, 4.4e-6, 5e-6, 5.4e-6, 5.6e-6, 6e-6])
    wave = {name: np.full(len(time), 0.6) for name in NODES}
    wave["vdda"][:] = 1.2
    at = lambda t: int(np.nonzero(time == t)[0][0])
    wave["bl2"][at(0.1e-6)] = 2.2
    wave["blr"][at(0.2e-6)] = 2.0
    wave["xb3n.x"][at(0.5e-6)], wave["g3n"][at(0.5e-6)] = 1.25, -0.1
    wave["xb5p.x"][at(0.7e-6)], wave["g5p"][at(0.7e-6)] = 1.2, -0.05
    for t, s in ((4.0e-6, 0.3), (4.4e-6, 0.1), (5e-6, -0.05), (5.4e-6, 0.08), (5.6e-6, 0.02), (6e-6, -0.3)):
        wave["outp"][at(t)], wave["outn"][at(t)] = 0.6 + s, 0.6 - s
    return time, [wave[name] for name in NODES]


def main():
    time, columns = stress_known()
    write(HERE / "stress_known.txt", time, columns)
    cut = time <= 5.4e-6
    write(HERE / "stress_short.txt", time[cut], [c[cut] for c in columns])
    write(HERE / "stress_missing.txt", time, columns[:-1])
    text = (HERE / "stress_known.txt").read_text().splitlines()
    words = text[5].split()
    words[7] = "nan(0x7)"
    text[5] = " ".join(words)
    (HERE / "stress_garbled.txt").write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
