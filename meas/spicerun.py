"""The ngspice runner of the command benches (meas/impulsebench.py, meas/modelbench.py,
meas/qgainbench.py): each writes its own decks from the files under benches/, runs them in folders
of its own under SIGNOFF_DIR and judges their logs. signoff runs such a bench from the project's root
with SIGNOFF_HEADER (the corner's models, options and mismatch seed), SIGNOFF_NETLIST (the listed
cells), SIGNOFF_DIR (its run folder) and SIGNOFF_VDD/VDDD set.
"""
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def env(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: run this bench through signoff")
    return value


def stdcell_netlist():
    path = Path(env("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return path


def assemble(deck, folder):
    """folder/run.sp: deck's title, the header, the cells, the kit's stdcells, then deck's lines with
    each relative .include made absolute (a file that names $ROOT is copied with it filled in)."""
    deck = ROOT / deck
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such file")
    lines = deck.read_text().splitlines()
    out = [lines[0], f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}",
           f".include {stdcell_netlist()}"]
    for line in lines[1:]:
        found = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        if found:
            path = (deck.parent / found.group(1)).resolve()
            if not path.is_file():
                raise MeasureError(f"{deck}: includes {path}, which does not exist")
            text = path.read_text()
            if "$ROOT" in text:
                copy = folder / path.name
                copy.write_text(text.replace("$ROOT", str(ROOT)))
                path = copy
            line = f".include {path}"
        out.append(line)
    (folder / "run.sp").write_text("\n".join(out) + "\n")
    return folder / "run.sp"


def edited(text, edits, what="the deck"):
    """text with each (old, new) whole-line pair replaced; each old line must be there exactly once."""
    lines = text.split("\n")
    for old, new in edits:
        if lines.count(old) != 1:
            raise MeasureError(f"{what}: the line {old!r} is there {lines.count(old)} times, not once")
        lines = [new if line == old else line for line in lines]
    return "\n".join(lines)


def ngspice(deck, name, edits=()):
    """Run a deck in SIGNOFF_DIR/name with the kit's init file; its log. A failed run raises.
    edits: (old, new) line pairs for the assembled deck, each old line found exactly once."""
    folder = Path(env("SIGNOFF_DIR")) / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    init = Path(env("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not init.is_file():
        raise MeasureError(f"{init}: no such file")
    shutil.copy(init, folder / ".spiceinit")
    run = assemble(deck, folder)
    run.write_text(edited(run.read_text(), edits, deck))
    if shutil.which("ngspice") is None:
        raise MeasureError("ngspice not found")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", str(run)], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=dict(os.environ, PDK="ihp-sg13g2"))
    text = (folder / "run.log").read_text(errors="replace")
    check_log(text, f"{name}: ngspice", done.returncode)
    return folder, text


def check_log(text, what, returncode=0):
    """A run fails on a non-zero exit, an error line, a stopped transient or a missing model."""
    bad = [line for line in text.splitlines()
           if re.search(r"(?i)^\s*error|timestep too small|simulation interrupted|unknown model type|"
                        r"could not find|no such file|singular matrix|aborted", line)]
    if returncode != 0 or bad:
        raise MeasureError(f"{what} failed (exit {returncode}): {' | '.join(bad[:3])}")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Steps:
    """Runs the bench's steps and keeps the CPU seconds of each (its children's, ngspice's and Icarus's)."""

    def __init__(self):
        self.cpu = {}

    def __call__(self, name, function):
        before = cpu_seconds()
        result = function()
        self.cpu[name] = cpu_seconds() - before
        return result

    def figures(self):
        out = {f"cpu_{name}_s": seconds for name, seconds in self.cpu.items()}
        out["cpu_s"] = sum(self.cpu.values())
        return out


def with_dir(folder, function):
    """Run a figure function of meas/ that reads its files from SIGNOFF_DIR, in another folder."""
    saved = os.environ.get("SIGNOFF_DIR")
    os.environ["SIGNOFF_DIR"] = str(folder)
    try:
        return function()
    finally:
        if saved is None:
            del os.environ["SIGNOFF_DIR"]
        else:
            os.environ["SIGNOFF_DIR"] = saved


def main(bench, name):
    """Run a command bench: print its figures as `name = value` lines and return 0, or print the
    reason it failed and return 1."""
    start = time.time()
    try:
        figures = bench()
    except (MeasureError, OSError) as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        if not np.isfinite(value):
            print(f"{name}: error: {key} is not finite", file=sys.stderr)
            return 1
        print(f"{key} = {value:.6g}")
    print(f"# wall {time.time() - start:.0f} s", file=sys.stderr)
    return 0
