"""Figures of the caparray bench: f0 and Q of the array's capacitors, plate to plate and as a network.

benches/caparray.sp prints cap_NAME_HALF (fF, plate to plate) into its log; each half's set goes to
the charge equations of meas/capacitors.py (only the ratios count). Prints f0_p_khz, q_p, f0_n_khz,
q_n, gain_tone_p_db, gain_tone_n_db, and each capacitor in units of its half's CA / 37
(units_NAME_HALF).
It also reads the `coupling DRIVEN OTHER fF` lines (every pin against every other), joins each pin
to the net that the parent joins it to (the caparray instance xarr of spice/integrators.spice, pins
in the order of spice/caparray.spice's .subckt line) and steps that network, every coupling in it,
with meas/capacitors.network_figures: f0_net_khz, q_net, gain_net_db and gain_tone_net_db, the
array's prediction of the macro with ideal switches and OTAs (R32).
"""
import re
import sys
from pathlib import Path

from . import MeasureError
from .bench import main, run_file
from .capacitors import CHOSEN, NAMES, figures, network_figures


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


PARENT = Path("spice/integrators.spice")
SCHEMATIC = Path("spice/caparray.spice")


def pin_nets(parent=PARENT, schematic=SCHEMATIC):
    """{caparray pin: the parent's net} from the instance xarr and the subcircuit's pin order."""
    for path in (parent, schematic):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    text = re.sub(r"\n\+", " ", parent.read_text())
    inst = re.search(r"(?im)^xarr\s+(.*?)\s+caparray\s*$", text)
    sub = re.search(r"(?im)^\.subckt\s+caparray\s+(.*?)\s*$", re.sub(r"\n\+", " ", schematic.read_text()))
    if not inst or not sub:
        raise MeasureError(f"no caparray instance xarr in {parent} or no .subckt caparray in {schematic}")
    nets, pins = inst.group(1).split(), sub.group(1).split()
    if len(nets) != len(pins):
        raise MeasureError(f"xarr joins {len(nets)} nets to caparray's {len(pins)} pins")
    return dict(zip(pins, nets))


def read_couplings(path):
    """{(pin, pin): fF} of every pair of pins, and {pin: fF to the held net dum}, from the log's
    `coupling DRIVEN OTHER fF` lines: each pair read both ways (their mean; they must agree)."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    seen = {}
    for driven, other, value in re.findall(r"(?m)^coupling (\S+) (\S+) (\S+)\s*$", path.read_text()):
        try:
            seen[(driven, other)] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: coupling {driven} {other} = {value} is no number") from None
    pins = sorted({d for d, _ in seen})
    if not pins:
        raise MeasureError(f"{path}: no coupling lines")
    pairs, to_dum = {}, {}
    for a in pins:
        for b in pins:
            if (a, b) not in seen:
                raise MeasureError(f"{path}: no coupling {a} {b}")
        total = -seen[(a, a)]
        if not 0 < total < float("inf"):
            raise MeasureError(f"{path}: pin {a} has no positive total capacitance")
        others = 0.0
        for b in pins:
            if b != a:
                ab, ba = seen[(a, b)], seen[(b, a)]
                if abs(ab - ba) > 1e-3 * max(abs(ab), abs(ba)) + 1e-3:
                    raise MeasureError(f"{path}: coupling {a}-{b} reads {ab} one way and {ba} the other")
                others += ab
                if a < b:
                    pairs[(a, b)] = (ab + ba) / 2
        to_dum[a] = total - others
    return pairs, to_dum


def network_of(pairs, to_dum, nets):
    """{(net, net): fF} of the parent's nets from the pins' couplings; dum is vss."""
    caps = {}
    for (a, b), value in list(pairs.items()) + [((a, "dum"), v) for a, v in to_dum.items()]:
        na, nb = nets.get(a), nets.get(b, "vss" if b == "dum" else None)
        if na is None or nb is None:
            raise MeasureError(f"pin {a if na is None else b} is not joined by the parent")
        if na != nb:
            key = tuple(sorted((na, nb)))
            caps[key] = caps.get(key, 0.0) + max(value, 0.0)
    return caps


def network_figures_of(path, nets=None):
    got = network_figures(network_of(*read_couplings(path), nets or pin_nets()))
    return {"f0_net_khz": got["f0_khz"], "q_net": got["q"], "gain_net_db": got["gain_db"],
            "gain_tone_net_db": got["gain_tone_db"]}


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
    sys.exit(main(lambda: figures_of(read_caps(run_file("run.log"))) | network_figures_of(run_file("run.log"))))
