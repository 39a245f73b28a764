"""Merge the parallel fingers of an extracted cell into multi-finger devices, as the schematic has them.

    python3 scripts/merge_fingers.py IN.spice OUT.spice

Magic extracts each finger of a drawn MOS as a device of its own (the drawn OTA: 92 MOS where the
schematic has 33 with ng), and every transient pays for each. Fingers are one device when they are
the same model, gate, bulk, length and finger width, and join the same two nets as source and drain
(in either order): they become one line with ng = their count, w = their total width, and the
junction areas and perimeters summed, taken in the first finger's orientation (a finger drawn the
other way round gives its as/ps to ad/pd). The kit's MOS takes w as the total and ng as the count,
so each finger keeps its width. Every other line (capacitors, resistors, MIM, rppd, ports) is kept
as it is. signoff judges the result as the project's own extraction (`extracted` in
signoff/ota.toml): it must match the schematic and hold Magic's capacitance.

Fails (non-zero exit) on a missing input, a MOS line it cannot read (a parameter with no value, a
number it cannot parse, no w or l), continuation lines, or an input with no MOS at all.
"""
import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)


class MergeError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix (1.5u, 0.15076n, 2e-6, 10meg)."""
    found = NUMBER.match(text.strip())
    if not found:
        raise MergeError(f"not a number: {text!r}")
    return float(found[1]) * SCALE.get((found[2] or "").lower(), 1.0)


def parse_mos(line):
    """(name, d, g, s, b, model, {param: text}) of an X line of a kit MOS, else None."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][:1] in "Xx" or fields[5] not in MOS:
        return None
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise MergeError(f"unreadable parameter {item!r} in: {line}")
        key, text = item.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"no {key} in: {line}")
    return fields[0], *fields[1:5], fields[5], params


def merge(lines):
    """The lines with each group of parallel fingers as one device; returns (lines, fingers, devices)."""
    groups, order, out = {}, [], []
    for line in lines:
        mos = parse_mos(line)
        if mos is None:
            out.append(line)
            continue
        name, d, g, s, b, model, params = mos
        ng = value(params.get("ng", "1"))
        width = value(params["w"]) / ng
        key = (model, g, b, frozenset((d, s)), round(value(params["l"]) * 1e12), round(width * 1e12))
        if key not in groups:
            groups[key] = []
            order.append(key)
            out.append(key)            # where the merged device goes
        groups[key].append(mos)
    if not order:
        raise MergeError("no MOS in the netlist")
    fingers = 0
    for index, item in enumerate(out):
        if not isinstance(item, tuple):
            continue
        members = groups[item]
        name, d, g, s, b, model, first = members[0]
        total = {"w": 0.0, "ng": 0.0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0}
        for _, dm, _, sm, _, _, params in members:
            swapped = dm != d
            total["w"] += value(params["w"])
            total["ng"] += value(params.get("ng", "1"))
            for key, other in (("as", "ad"), ("ad", "as"), ("ps", "pd"), ("pd", "ps")):
                total[key] += value(params.get(other if swapped else key, "0"))
        fingers += round(total["ng"])
        rest = {k: v for k, v in first.items() if k not in total}
        text = " ".join([name, d, g, s, b, model, *(f"{k}={total[k]:.6g}" for k in ("w",)), f"l={first['l']}",
                         f"ng={round(total['ng'])}", *(f"{k}={total[k]:.6g}" for k in ("as", "ad", "ps", "pd")),
                         *(f"{k}={v}" for k, v in rest.items() if k != "l")])
        out[index] = text
    return out, fingers, len(order)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py IN.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.read().splitlines()
        if any(line.startswith("+") for line in lines):
            raise MergeError("continuation lines are not read")
        merged, fingers, devices = merge(lines)
    except (OSError, MergeError) as err:
        print(f"merge_fingers: {argv[1]}: {err}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {fingers} MOS fingers as {devices} devices in {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
