"""Post of benches/caparray.sp: f0 and Q of each half's capacitors as measured on the array alone.

Reads cap_NAME_HALF (fF) from the deck's log ($SIGNOFF_DIR/run.log) and gives each half's set to the
charge equations of meas/capacitors.py (only the ratios count). Prints f0_p_khz, q_p, f0_n_khz, q_n,
gain_tone_p_db, gain_tone_n_db, and each capacitor in units of the half's mean CA unit (units_NAME_HALF).
"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, os.getcwd())          # signoff starts the post in the project's root
from meas.capacitors import NAMES, figures  # noqa: E402


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    text = log.read_text()
    caps = {(name.upper(), half): float(value)
            for name, half, value in re.findall(r"(?m)^cap_(c\w)_([pn]) = (\S+)", text)}
    for half in "pn":
        units = {name: caps.get((name, half)) for name in NAMES}
        missing = [name for name, value in units.items() if value is None or not value > 0]
        if missing:
            print(f"caparray_figures: no capacitance of {', '.join(missing)} ({half}) in {log}", file=sys.stderr)
            return 1
        got = figures(units)
        print(f"f0_{half}_khz = {got['f0_khz']:.4f}")
        print(f"q_{half} = {got['q']:.5f}")
        print(f"gain_tone_{half}_db = {got['gain_tone_db']:.4f}")
        unit = units["CA"] / 37
        for name in NAMES:
            print(f"units_{name.lower()}_{half} = {units[name] / unit:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
