"""The ngspice runner of the command benches (meas/impulsebench.py, meas/modelbench.py,
meas/qgainbench.py): each writes its own decks from the files under benches/, runs them in folders
of its own under SIGNOFF_DIR and judges their logs. signoff runs such a bench from the project's root
with SIGNOFF_HEADER (the corner's models, options and mismatch seed), SIGNOFF_NETLIST (the listed
cells), SIGNOFF_DIR (its run folder) and SIGNOFF_VDD/VDDD set.

The sequencer's co-simulation view (build/seq/amaquad_seq_cosim.spice) names its .vvp as
$ROOT/build/seq/amaquad_seq_cosim.vvp in d_cosim's sim_args. ngspice lowercases a .model line,
sim_args included, so from a checkout whose path holds capitals an absolute path names no file;
d_cosim then only warns (mismatched XSPICE/co-simulator input counts) and the run goes on with no
sequencer (design review, Review of the drawn OTA, R43). So assemble() copies a file that a .model
line names through $ROOT into the run folder, ngspice's working folder, under a lower-case name and
names it relative to that folder; and check_log() fails a run whose co-simulation did not load, with
that cause in its message.
"""
import filecmp
import math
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

# what d_cosim and Icarus print when the co-simulation did not load: the .vvp not found, or found
# and not a compiled design (Icarus's own error line comes before), and then d_cosim's warning that
# the simulator has none of the instance's ports
COSIM_FAILED = re.compile(r"Unable to open input file|mismatched XSPICE/co-simulator (input|output) counts")
ROOT_PATH = re.compile(r"\$ROOT(/[^\s\"'\[\](),]+)")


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


def local_copy(path, folder):
    """path copied into folder under its name in lower case; that name. ngspice lowercases a .model
    line, so a file that one names must have a lower-case name relative to ngspice's folder."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (named through $ROOT in a .model line; `make seq` "
                           "makes the sequencer's .vvp)")
    name = path.name.lower()
    target = folder / name
    if target.exists() and not filecmp.cmp(path, target, shallow=False):
        raise MeasureError(f"{target}: another file has that name in the run folder")
    shutil.copyfile(path, target)
    return name


def fill_root(text, folder):
    """text with $ROOT filled in: in a .model line each $ROOT/PATH becomes ./name, a lower-case copy
    of PATH in folder (local_copy); elsewhere $ROOT becomes the project's root."""
    out = []
    for line in text.split("\n"):
        if re.match(r"(?i)^\s*\.model\b", line):
            line = ROOT_PATH.sub(lambda m: "./" + local_copy(ROOT / m.group(1).lstrip("/"), folder), line)
        out.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(out)


def assemble(deck, folder):
    """folder/run.sp: deck's title, the header, the cells, the kit's stdcells, then deck's lines with
    each relative .include made absolute (a file that names $ROOT is copied with it filled in by
    fill_root, and the .vvp that its d_cosim names is copied beside it)."""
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
                copy.write_text(fill_root(text, folder))
                path = copy
            line = f".include {path}"
        out.append(line)
    (folder / "run.sp").write_text("\n".join(out) + "\n")
    return folder / "run.sp"


def named(text, name):
    """The one value printed as `name = value` in a log."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise MeasureError(f"{name}: {len(found)} values in the log, expected 1")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{name} = {found[0]} is no number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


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
        done = subprocess.Popen(["ngspice", "-b", str(run)], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, PDK="ihp-sg13g2"))
        watch(done, folder / "run.log")
    text = (folder / "run.log").read_text(errors="replace")
    check_log(text, f"{name}: ngspice", done.returncode)
    return folder, text


def watch(process, log, every=0.5):
    """Wait for an ngspice run; end it as soon as its log says that the co-simulation did not load.
    Such a run has no sequencer, and its ngspice was seen to hang there after its last timepoint
    (sleeping, no CPU; the capitals test of tests/test_cosim.py, 2026-12-25), so waiting for it
    could last until signoff's time-out; check_log then names the cause."""
    seen, carry = 0, ""
    while process.poll() is None:
        try:
            process.wait(timeout=every)
        except subprocess.TimeoutExpired:
            # only what the log gained since the last look, with the end of the last look's text
            with open(log, "rb") as f:
                f.seek(seen)
                raw = f.read()
            seen += len(raw)
            new = raw.decode(errors="replace")
            if COSIM_FAILED.search(carry + new):
                process.kill()
                process.wait()
            carry = (carry + new)[-200:]
    return process.returncode


def check_cosim(text, what):
    """A run whose d_cosim did not load its .vvp fails, naming that cause: d_cosim only warns, and
    the run goes on with no sequencer (ready never rises)."""
    lines = text.splitlines()
    if any(COSIM_FAILED.search(line) for line in lines):
        # Icarus's own line names the .vvp and what was wrong with it; d_cosim's warning follows
        said = [line.strip() for line in lines if ".vvp" in line or COSIM_FAILED.search(line)]
        raise MeasureError(f"{what}: the sequencer's co-simulation did not load, so the run had no "
                           "sequencer (d_cosim found no design in the .vvp that sim_args names: a missing "
                           "or unreadable file, or a path with capitals that ngspice lowercased): "
                           f"{' | '.join(said[:3])}")


def check_log(text, what, returncode=0):
    """A run fails on a co-simulation that did not load (check_cosim), a non-zero exit, an error
    line, a stopped transient or a missing model."""
    check_cosim(text, what)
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
