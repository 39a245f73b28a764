"""Figures of the caparray bench: f0 and Q of each half's capacitors as measured on the array alone.

benches/caparray.sp prints cap_NAME_HALF (fF, plate to plate) into its log; each half's set goes to
the charge equations of meas/capacitors.py (only the ratios count). Prints f0_p_khz, q_p, f0_n_khz,
q_n, gain_tone_p_db, gain_tone_n_db, and each capacitor in units of its half's CA / 37
(units_NAME_HALF).
"""
import re
import sys

from . import MeasureError
from .bench import main, run_file
from .capacitors import CHOSEN, NAMES, figures


def read_caps(path):
    """{(NAME, half): fF} from the deck's log; every capacitor of both halves, positive and finite."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    caps = {}
    for name, half, value in re.findall(r"(?m)^cap_(c\w)_([pn]) = (\S+)\s*$", path.read_text()):
        try:
            caps[(name.upper(), half)] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: cap_{name}_{half} = {value} is no number") from None
    missing = [f"{name}_{half}" for name in NAMES for half in "pn" if not 0 < caps.get((name, half), -1) < float("inf")]
    if missing:
        raise MeasureError(f"{path}: no positive capacitance of {', '.join(missing)}")
    return caps


def figures_of(caps):
    result = {}
    for half in "pn":
        units = {name: caps[(name, half)] for name in NAMES}
        got = figures(units)
        result[f"f0_{half}_khz"] = got["f0_khz"]
        result[f"q_{half}"] = got["q"]
        result[f"gain_tone_{half}_db"] = got["gain_tone_db"]
        unit = units["CA"] / CHOSEN["CA"]
        result.update({f"units_{name.lower()}_{half}": units[name] / unit for name in NAMES})
    return result


if __name__ == "__main__":
    sys.exit(main(lambda: figures_of(read_caps(run_file("run.log")))))
