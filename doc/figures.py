"""The datasheet's table of every row, from the whole signoff runs (make figures).

    python3 doc/figures.py [RUN ...]   (default: build/signoff/amaquad build/signoff/caparray build/signoff/ota)

writes doc/datasheet.md: doc/datasheet.in.md with its line @ROWS@ replaced by one table a
configuration. For each run folder RUN (build/signoff/NAME) it reads RUN/spec/values.csv
(each figure with its corner or sample), RUN/spec/table.md (signoff's status of each row) and
the rows of signoff/NAME.toml with its included limits, and writes a table: one line a row with its limit, its figure at tt, ss_cold and ff_hot (the worst over a row's other
conditions, such as drift or pd skew, at that corner), the mismatch run's figures, and signoff's
status. doc/datasheet.md is generated; edit the template or this script. A missing or garbled
input, or a template without exactly one @ROWS@, stops it (exit 1) and writes nothing.
"""
import csv
import math
import os
import re
import sys
import time
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
ROOT = Path(__file__).resolve().parent.parent


class FigureError(ValueError):
    """An input that is missing or cannot be read."""


def rows_of(config):
    """[[spec]] rows of a configuration and the files it includes, in order, by name."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    rows = []
    for inc in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        rows += rows_of(ROOT / inc)
    rows += data.get("spec", [])
    return rows


def read_values(path):
    """{row: [(where, value, unit, netlist)]} from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: missing (run `signoff run signoff/amaquad.toml` first)")
    with path.open(newline="") as f:
        reader = csv.reader(f)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise FigureError(f"{path}: header {header} is not row,where,value,unit,netlist")
        values = {}
        for n, line in enumerate(reader, start=2):
            if len(line) != 5:
                raise FigureError(f"{path}:{n}: {len(line)} fields, expected 5")
            row, where, value, unit, netlist = line
            try:
                number = float(value)
            except ValueError:
                raise FigureError(f"{path}:{n}: value {value!r} is not a number") from None
            if not math.isfinite(number) or not row or not where:
                raise FigureError(f"{path}:{n}: unreadable line {line}")
            values.setdefault(row, []).append((where, number, unit, netlist))
    if not values:
        raise FigureError(f"{path}: no figures")
    return values


def read_status(path):
    """{about text: status} from signoff's table.md."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: missing")
    status = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise FigureError(f"{path}: unreadable line {line!r}")
        status[cells[0]] = cells[7]
    return status


def worst(row, numbers):
    """The figure of a list that lies nearest its limit (the least with a min alone, the greatest
    with a max alone, else the one with the least margin to either bound)."""
    lo, hi = row.get("min"), row.get("max")

    def margin(v):
        return min(v - lo if lo is not None else math.inf, hi - v if hi is not None else math.inf)

    return min(numbers, key=margin)


def fmt(v):
    return f"{v:.4g}"


def limit_text(row):
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        return f"{fmt(lo)} to {fmt(hi)}"
    return f">= {fmt(lo)}" if lo is not None else f"<= {fmt(hi)}"


def table(rows, values, status):
    """Markdown lines of the table."""
    out = ["| row | limit | unit | tt | ss_cold | ff_hot | mismatch samples | source | status |",
           "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        got = values.get(name, [])
        cells = []
        for corner in CORNERS:
            at = [v for where, v, _, _ in got
                  if where == corner or where.startswith(corner + " ") and "sample" not in where]
            cells.append(fmt(worst(row, at)) if at else "")
        groups = {}
        for where, v, _, _ in got:
            if "sample" in where:
                # single samples ("tt sample 7") join one group a corner; a statistic keeps its own
                single = re.fullmatch(r"(\S+) sample \d+", where)
                groups.setdefault(single.group(1) if single else where, []).append(v)
        texts = []
        for where, vs in groups.items():
            vs = sorted(vs)
            label = where if " " in where else f"{len(vs)} samples at {where}"
            texts.append(f"{label}: " + (f"{fmt(vs[0])} to {fmt(vs[-1])}" if len(vs) > 1 else fmt(vs[0])))
        cells.append("; ".join(texts))
        netlists = sorted({n for _, _, _, n in got})
        source = {"schematic": "schematic cells, extracted array and OTAs", "configured": "RTL / flow",
                  "layout": "extracted layout"}
        src = ", ".join(source.get(n, n) for n in netlists)
        if name.startswith("model") or name == "sfdr":
            src = "model" + (" against " + src if src else "")
        st = status.get(row.get("about", ""), "not in the run's table")
        if row.get("stretch"):
            st += " (stretch)" if "stretch" not in st else ""
        out.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                   + f" | {src} | {st} |")
    return out


def section(run):
    """Lines of one configuration's table, from its run folder (build/signoff/NAME)."""
    run = Path(run)
    values = read_values(run / "spec" / "values.csv")
    status = read_status(run / "spec" / "table.md")
    rows = rows_of(ROOT / "signoff" / (run.name + ".toml"))
    unknown = sorted(set(values) - {r["name"] for r in rows})
    if unknown:
        raise FigureError(f"{run}: rows in values.csv that signoff/{run.name}.toml does not hold: {unknown}")
    when = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(os.path.getmtime(run / "spec" / "values.csv")))
    return [f"### signoff/{run.name}.toml", "",
            f"`signoff run signoff/{run.name}.toml`, run folder {run}, values written {when}.", ""] \
        + table(rows, values, status) + [""]


def main(*runs, template="doc/datasheet.in.md", out="doc/datasheet.md"):
    runs = runs or ("build/signoff/amaquad", "build/signoff/caparray", "build/signoff/ota")
    try:
        text = Path(template).read_text()
        if text.count("@ROWS@") != 1:
            raise FigureError(f"{template}: holds @ROWS@ {text.count('@ROWS@')} times, not once")
        body = [line for run in runs for line in section(run)]
    except (FigureError, OSError, tomllib.TOMLDecodeError) as err:
        print(f"figures: {err}", file=sys.stderr)
        return 1
    note = ("<!-- Generated by doc/figures.py from doc/datasheet.in.md and the run folders of the last "
            "whole signoff runs (make figures); edit those, not this file. -->\n")
    Path(out).write_text(note + text.replace("@ROWS@", "\n".join(body).rstrip() + "\n"))
    print(f"figures: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
