#!/usr/bin/env python3
"""SPICE subcircuit of the synthesised sequencer, in the kit's pin order.

Reads the structural Verilog that Yosys wrote (named pin connections, so no order is assumed), and
writes one .subckt whose cell instances follow the pin order of the kit's SPICE subcircuits with the
supplies appended. Fails (exit 1, no output written) when:
  - a cell is not a subcircuit of the kit's SPICE netlist,
  - an instance's pin names or pin count differ from that subcircuit's (less VDD VSS),
  - a kit subcircuit does not end in VDD VSS, or the kit's Verilog port order differs from it,
  - the netlist holds a constant, an unknown net or any assign (a port joined to another net would
    become an ideal 0 V source in the IP; each output pin must be driven by a kit cell),
  - the write_spice view of Yosys (positional) connects any cell to other nets than this one does.

Usage: seq_spice.py NETLIST.v YOSYS.spice KIT.spice KIT.v OUT.spice
Python 3 standard library only.
"""
import collections
import os
import re
import sys

TOP = "amaquad_seq"
PORTS = ["clk", "pd", "bias_en", "clk_en", "rst_int", "fast", "ready"]
SUPPLIES = ["vddd", "vss"]
KIT_SUPPLIES = ["VDD", "VSS"]


class NetlistError(Exception):
    pass


def kit_subckts(path):
    """Subcircuit name -> (pin list, device count) from the kit's SPICE netlist."""
    cells = {}
    name = None
    lines = []
    with open(path) as f:
        for raw in f:
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:].strip()
            else:
                lines.append(raw.strip())
    for line in lines:
        tok = line.split()
        if not tok:
            continue
        key = tok[0].lower()
        if key == ".subckt":
            name = tok[1]
            cells[name] = [tok[2:], 0]
        elif key == ".ends":
            name = None
        elif name and key[0] in "xm":
            cells[name][1] += 1
    return {k: (v[0], v[1]) for k, v in cells.items()}


def kit_verilog_ports(path, wanted):
    """Module name -> port list (header order) for the wanted kit modules."""
    text = open(path).read()
    ports = {}
    for m in re.finditer(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;", text):
        if m.group(1) in wanted:
            ports[m.group(1)] = [p.strip() for p in m.group(2).split(",") if p.strip()]
    return ports


def net_name(expr):
    """Verilog net expression -> SPICE node name (bus bit j[0] -> j.0)."""
    expr = expr.strip()
    if expr.startswith("\\"):
        expr = expr[1:].strip()
    m = re.fullmatch(r"([A-Za-z_][\w$]*)\s*\[\s*(\d+)\s*\]", expr)
    if m:
        return "%s.%s" % (m.group(1), m.group(2))
    if re.fullmatch(r"[A-Za-z_][\w$.]*", expr):
        return expr
    raise NetlistError("net expression not supported (constant or concatenation?): %r" % expr)


def read_netlist(path):
    """Ports, nets, instances [(cell, name, {pin: net})] and assigns [(lhs, rhs)] of the top."""
    text = open(path).read()
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    m = re.search(r"\bmodule\s+%s\s*\(([^)]*)\)\s*;(.*?)\bendmodule" % TOP, text, re.S)
    if not m:
        raise NetlistError("module %s not found in %s" % (TOP, path))
    ports = [p.strip() for p in m.group(1).split(",")]
    body = m.group(2)
    nets = set()
    insts = []
    assigns = []
    for stmt in body.split(";"):
        stmt = " ".join(stmt.split())
        if not stmt:
            continue
        d = re.fullmatch(r"(input|output|inout|wire)\s*(\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.+)", stmt)
        if d:
            for n in d.group(5).split(","):
                n = n.strip().lstrip("\\").strip()
                if d.group(2):
                    hi, lo = int(d.group(3)), int(d.group(4))
                    for i in range(min(hi, lo), max(hi, lo) + 1):
                        nets.add("%s.%d" % (n, i))
                else:
                    nets.add(n)
            continue
        a = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", stmt)
        if a:
            assigns.append((net_name(a.group(1)), net_name(a.group(2))))
            continue
        c = re.fullmatch(r"(\w+)\s+(\\?\S+)\s*\((.*)\)", stmt)
        if not c:
            raise NetlistError("statement not understood: %r" % stmt)
        pins = {}
        for p in re.finditer(r"\.(\w+)\s*\(([^()]*)\)", c.group(3)):
            if p.group(1) in pins:
                raise NetlistError("%s: pin %s connected twice" % (c.group(2), p.group(1)))
            pins[p.group(1)] = p.group(2).strip()
        if not pins or re.sub(r"\.(\w+)\s*\(([^()]*)\)|[,\s]", "", c.group(3)):
            raise NetlistError("%s: only named pin connections are supported" % c.group(2))
        insts.append((c.group(1), c.group(2).lstrip("\\"), pins))
    return ports, nets, insts, assigns


def read_yosys_spice(path):
    """(cell, sorted nets) multiset and jumper list from Yosys' write_spice output."""
    xs = collections.Counter()
    jumpers = []
    with open(path) as f:
        for line in f:
            tok = line.split()
            if not tok or tok[0].startswith("*") or tok[0].startswith("."):
                continue
            if tok[0][0] in "Xx":
                xs[(tok[-1], tuple(sorted(tok[1:-1])))] += 1
            elif tok[0][0] in "Vv" and tok[3:] == ["DC", "0"]:
                jumpers.append(tuple(sorted(tok[1:3])))
            else:
                raise NetlistError("%s: element not expected: %s" % (path, line.strip()))
    return xs, sorted(jumpers)


def build(netlist_v, yosys_spice, kit_spice, kit_v, out):
    kit = kit_subckts(kit_spice)
    ports, nets, insts, assigns = read_netlist(netlist_v)
    if ports != PORTS:
        raise NetlistError("port order %s, expected %s" % (ports, PORTS))
    used = sorted({cell for cell, _, _ in insts})
    vports = kit_verilog_ports(kit_v, used)
    errors = []
    for cell in used:
        if cell not in kit:
            errors.append("%s: no such subcircuit in %s" % (cell, kit_spice))
            continue
        pins = kit[cell][0]
        if pins[-2:] != KIT_SUPPLIES:
            errors.append("%s: kit subcircuit pins %s do not end in VDD VSS" % (cell, pins))
        if vports.get(cell) != pins[:-2]:
            errors.append("%s: kit Verilog ports %s differ from the SPICE pins %s"
                          % (cell, vports.get(cell), pins))
    if errors:
        raise NetlistError("\n".join(errors))

    lines = []
    count = collections.Counter()
    mine = collections.Counter()
    nc = 0
    for cell, name, conn in insts:
        pins = kit[cell][0][:-2]
        if len(conn) != len(pins) or set(conn) != set(pins):
            errors.append("%s (%s): pins %s (%d), kit subcircuit has %s (%d)"
                          % (name, cell, sorted(conn), len(conn), pins, len(pins)))
            continue
        nodes = []
        for p in pins:
            if conn[p] == "":
                nc += 1
                nodes.append("nc_%d" % nc)
                continue
            n = net_name(conn[p])
            if n not in nets:
                errors.append("%s.%s: net %s is not declared" % (name, p, n))
            nodes.append(n)
        inst = "X" + re.sub(r"[^\w]", "_", name)
        lines.append(" ".join([inst] + nodes + SUPPLIES + [cell]))
        count[cell] += 1
        mine[(cell, tuple(sorted(n for n in nodes if not n.startswith("nc_"))))] += 1
    for lhs, rhs in assigns:
        errors.append("assign %s = %s: would be a 0 V source; drive %s from a kit cell"
                      % (lhs, rhs, lhs))
    if errors:
        raise NetlistError("\n".join(errors))

    # Cross-check with Yosys' own positional view: same cells on the same nets.
    theirs, jumpers = read_yosys_spice(yosys_spice)
    if theirs != mine:
        diff = (theirs - mine) + (mine - theirs)
        raise NetlistError("write_spice and the Verilog netlist disagree: %s" % dict(diff))
    if jumpers:
        raise NetlistError("write_spice joins nets by 0 V sources %s" % jumpers)

    transistors = sum(kit[c][1] * n for c, n in count.items())
    head = [
        "* amaquad_seq: wake-up sequencer, synthesised onto sg13g2_stdcell (Yosys, typical Liberty).",
        "* Made by scripts/seq_spice.py from %s: kit SPICE pin order, supplies vddd vss." % netlist_v,
        "* Cells: " + ", ".join("%s x%d" % (c, n) for c, n in sorted(count.items())),
        "* Transistors: %d" % transistors,
        ".subckt %s %s" % (TOP, " ".join(PORTS + SUPPLIES)),
    ]
    tmp = out + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(head + lines + [".ends %s" % TOP, ""]))
    os.replace(tmp, out)
    print("%s: %d cells, %d transistors (%s)" % (out, sum(count.values()), transistors,
          ", ".join("%s x%d" % (c, n) for c, n in sorted(count.items()))))


def main(argv):
    if len(argv) != 6:
        sys.stderr.write(__doc__)
        return 2
    try:
        build(*argv[1:])
    except (NetlistError, OSError) as e:
        sys.stderr.write("seq_spice.py: %s\n" % e)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
