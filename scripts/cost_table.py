"""The cost of a whole run, one Markdown row a bench (design review R33).

    python3 scripts/cost_table.py build/signoff/amaquad build/signoff/caparray

Each FOLDER is one configuration's run folder as `signoff run` leaves it: spec/BENCH/POINT/ for each
run of a bench (a corner, a condition, a mismatch sample) and faults/FAULT/run/spec/BENCH/POINT/ for
the reruns of a planted fault. For each bench the table gives:
  devices      transistors and other elements of the flattened circuit of one run: its run.sp with
               the files that it .includes (cells.spice, the project's and the kit's stdcell
               netlists; model libraries are not read), every subcircuit expanded; an instance of a
               subcircuit that no read file defines is a kit device, a transistor if its name holds
               "mos" (sg13_lv_nmos), another element if not (rppd, cap_cmim); m, n and q elements
               are transistors; every other element (r, c, v, a for XSPICE, ...) is counted as other
  accepted, rejected   timepoints of one run, from the last `rusage everything` block of its log
  iterations   ngspice's Newton iterations of one run ("Total iterations", the same block)
  CPU-s        of one run: ngspice's "Total analysis time" (on five impulse runs of 2026-12-24 on
               the shared machine it read within 1% of time(1)'s user time of the whole ngspice
               process), or a command bench's own `cpu_s = N` line (the model and qgain benches)
  runs         in the run folder: corners and conditions, mismatch samples, fault reruns
  total CPU-s  the sum over every run whose log gives its CPU-s; a run whose log does not is named
  transistor-iterations (millions)   the sum over every run of its iterations times the transistors
               of its deck (a command bench: of each deck); CPU-s vary by a third between runs of
               one commit on these machines, and this figure does not (design review R38). The
               transistors are the one run's, deck by deck (a fault's rerun or a mismatch sample is
               counted with them)
One run is the typical corner's plain run where there is one (tt, or tt with a condition). A
command bench's decks (the model bench's caps, ota, settle and impulse) add their timepoints; its
devices are its largest deck's.
Devices are read from the one run only (a fault's rerun may include files of a copy that is gone).
A folder with no spec/ folder, a run whose log has no figure that the table needs while another of
its bench has it, or an unreadable number fails (exit 1): nothing missing is printed as zero.
"""
import re
import sys
from pathlib import Path

LEAF_TRANSISTOR = re.compile(r"(?i)mos")
RUSAGE = {"accepted": r"Accepted timepoints", "rejected": r"Rejected timepoints", "cpu": r"Total analysis time \(seconds\)",
          "iterations": r"Total iterations"}


class CostError(ValueError):
    """A run folder or log that the table can't read."""


# ---- devices ----------------------------------------------------------------------------------
def logical_lines(path, seen=None):
    """The deck's lines with + continuations joined, .control blocks left out and each .include
    (not .lib) read in place; a path relative to the including file's folder."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    if not path.is_file():
        raise CostError(f"{path}: no such file")
    out, control = [], False
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
            continue
        low = line.lower()
        if low.startswith(".control"):
            control = True
        elif low.startswith(".endc"):
            control = False
        elif not control:
            found = re.match(r'(?i)^\.include\s+"?([^"\s]+)"?', line)
            if found:
                target = Path(found.group(1))
                target = target if target.is_absolute() else path.parent / target
                out += logical_lines(target, seen)
            else:
                out.append(line)
    return out


def subckt_of(words):
    """The subcircuit that an x line instantiates: the last word before the first NAME=VALUE."""
    cut = next((i for i, w in enumerate(words) if "=" in w), len(words))
    if cut < 2:
        raise CostError(f"an instance without a subcircuit: {' '.join(words)[:60]!r}")
    return words[cut - 1].lower()


def count_devices(deck):
    """(transistors, others) of the flattened circuit of a deck."""
    lines = logical_lines(deck)
    bodies, top, current = {}, [], None
    for line in lines:
        words = line.split()
        low = words[0].lower()
        if low == ".subckt":
            if len(words) < 2:
                raise CostError(f"{deck}: a .subckt with no name")
            current = words[1].lower()
            bodies[current] = []
        elif low == ".ends":
            current = None
        elif not low.startswith("."):
            (bodies[current] if current else top).append(words)
    memo = {}

    def count(lines_, stack):
        transistors = others = 0
        for words in lines_:
            kind = words[0][0].lower()
            if kind == "x":
                name = subckt_of(words)
                if name in bodies:
                    if name in stack:
                        raise CostError(f"{deck}: subcircuit {name} instantiates itself")
                    if name not in memo:
                        memo[name] = count(bodies[name], stack | {name})
                    t, o = memo[name]
                elif LEAF_TRANSISTOR.search(name):
                    t, o = 1, 0
                else:
                    t, o = 0, 1
            elif kind in "mnq":
                t, o = 1, 0
            else:
                t, o = 0, 1
            transistors, others = transistors + t, others + o
        return transistors, others

    if not top:
        raise CostError(f"{deck}: no element outside a subcircuit")
    return count(top, frozenset())


# ---- logs -------------------------------------------------------------------------------------
def rusage(text):
    """{accepted, rejected, cpu} from the last rusage block of a log; the names it lacks are absent."""
    got = {}
    for key, label in RUSAGE.items():
        found = re.findall(rf"(?m)^{label}\s*=\s*(\S+)", text)
        if found:
            try:
                got[key] = float(found[-1])
            except ValueError:
                raise CostError(f"{label} = {found[-1]} is no number") from None
    return got


def command_cpu(text):
    """A command bench's own `cpu_s = N`, or None."""
    found = re.findall(r"(?m)^cpu_s\s*=\s*(\S+)\s*$", text)
    if not found:
        return None
    try:
        return float(found[-1])
    except ValueError:
        raise CostError(f"cpu_s = {found[-1]} is no number") from None


def read_run(folder):
    """One run: {accepted, rejected, cpu, iterations} as far as its logs give them, and "decks":
    {deck folder's name (".": the run's own run.sp): its iterations}."""
    folder = Path(folder)
    run = {"folder": folder, "decks": {}}
    if (folder / "run.sp").is_file():
        log = folder / "run.log"
        if not log.is_file():
            raise CostError(f"{log}: no such file")
        run.update(rusage(log.read_text(errors="replace")))
        if "iterations" in run:
            run["decks"]["."] = run["iterations"]
    elif (folder / "command.log").is_file():
        cpu = command_cpu((folder / "command.log").read_text(errors="replace"))
        if cpu is not None:
            run["cpu"] = cpu
        decks = sorted(p.parent for p in folder.glob("*/run.sp"))
        sums = {}
        for deck in decks:
            log = deck / "run.log"
            got = rusage(log.read_text(errors="replace")) if log.is_file() else {}
            for key in ("accepted", "rejected", "iterations"):
                if key in got:
                    sums[key] = sums.get(key, 0) + got[key]
            if "iterations" in got:
                run["decks"][deck.name] = got["iterations"]
        run.update(sums)
    else:
        raise CostError(f"{folder}: neither run.sp nor command.log")
    return run


# ---- the table --------------------------------------------------------------------------------
def devices(run):
    """(transistors, others) of a run's deck, or of a command bench's largest deck; None if it has none."""
    folder = run["folder"]
    decks = [folder / "run.sp"] if (folder / "run.sp").is_file() else sorted(folder.glob("*/run.sp"))
    counts = [count_devices(deck) for deck in decks]
    return max(counts, key=sum) if counts else None


def transistors_by_deck(run):
    """{deck folder's name: transistors} of a run (".": a run's own run.sp)."""
    folder = run["folder"]
    if (folder / "run.sp").is_file():
        return {".": count_devices(folder / "run.sp")[0]}
    return {deck.parent.name: count_devices(deck)[0] for deck in sorted(folder.glob("*/run.sp"))}


def transistor_iterations(runs, transistors):
    """Sum over runs and their decks of iterations times the deck's transistors (the one run's). A
    second attempt (deck NAME_retry, meas/impulsebench.py) is the deck NAME again."""
    total = 0.0
    for run in runs:
        for deck, iterations in run["decks"].items():
            same = deck[: -len("_retry")] if deck.endswith("_retry") and deck not in transistors else deck
            if same not in transistors:
                raise CostError(f"{run['folder']}: deck {deck} is not in the bench's one run")
            total += iterations * transistors[same]
    return total


def collect(root):
    """{bench: {"spec": [runs], "faults": [runs]}} of one configuration's run folder."""
    root = Path(root)
    spec = root / "spec"
    if not spec.is_dir():
        raise CostError(f"{root}: no spec folder (not a signoff run folder)")
    benches = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        benches[bench.name] = {"spec": [read_run(p) for p in sorted(bench.iterdir()) if p.is_dir()], "faults": []}
    for bench in sorted((root / "faults").glob("*/run/spec/*")):
        if bench.is_dir():
            entry = benches.setdefault(bench.name, {"spec": [], "faults": []})
            entry["faults"] += [read_run(p) for p in sorted(bench.iterdir()) if p.is_dir()]
    return benches


def typical(runs):
    """The typical corner's plain run where there is one (tt, else the first tt_CONDITION that is no
    mismatch sample), else the first."""
    names = [run["folder"].name for run in runs]
    for wanted in (lambda n: n == "tt", lambda n: n.startswith("tt_") and "_sample_" not in n):
        for run, name in zip(runs, names):
            if wanted(name):
                return run
    return runs[0]


def describe_runs(runs):
    samples = sum(1 for run in runs if "_sample_" in run["folder"].name)
    words = [f"{len(runs) - samples} plain"] if len(runs) > samples else []
    return ", ".join(words + [f"{samples} mismatch samples"] * bool(samples))


def number(value, digits=0):
    return f"{value:,.{digits}f}"


def rows_of(design, benches):
    """[(bench label, cells...), ...] and the design's total CPU-s."""
    rows, grand, grand_ti, unknown_total = [], 0.0, 0.0, []
    for name, entry in benches.items():
        every = entry["spec"] + entry["faults"]
        if not every:
            continue
        one = typical(entry["spec"] or entry["faults"])
        for key in ("accepted", "rejected", "cpu", "iterations"):
            have = [run for run in every if key in run]
            if have and len(have) < len(every):
                lacking = [str(run["folder"]) for run in every if key not in run]
                raise CostError(f"{design}/{name}: {lacking[0]} gives no {key} while other runs of the bench do")
        count = devices(one)
        count = f"{count[0]} / {count[1]}" if count else "-"
        accepted = number(one["accepted"]) if "accepted" in one else "-"
        rejected = number(one["rejected"]) if "rejected" in one else "-"
        iterations = number(one["iterations"]) if "iterations" in one else "-"
        if "iterations" in one:
            ti = transistor_iterations(every, transistors_by_deck(one))
            grand_ti += ti
            ti_total = number(ti / 1e6, 1)
        else:
            ti_total = "-"
        if "cpu" in one:
            cpu_one = number(one["cpu"])
            total = sum(run["cpu"] for run in every)
            grand += total
            cpu_total = number(total)
        else:
            cpu_one = cpu_total = "not in its log"
            unknown_total.append(name)
        runs = str(len(every))
        parts = describe_runs(entry["spec"])
        if entry["faults"]:
            parts = ", ".join(p for p in (parts, f"{len(entry['faults'])} fault reruns") if p)
        rows.append((f"{design}: {name}", count, accepted, rejected, iterations, cpu_one, f"{runs} ({parts})",
                     cpu_total, ti_total))
    return rows, grand, grand_ti, unknown_total


def table(folders):
    lines = ["| bench | devices (transistors / others) | accepted | rejected | iterations | CPU-s of one run | "
             "runs in the folder | total CPU-s | transistor-iterations (millions) |",
             "|---|---:|---:|---:|---:|---:|---|---:|---:|"]
    grand, grand_ti, unknown = 0.0, 0.0, []
    for folder in folders:
        folder = Path(folder)
        rows, total, total_ti, lacking = rows_of(folder.name, collect(folder))
        lines += ["| " + " | ".join(row) + " |" for row in rows]
        grand += total
        grand_ti += total_ti
        unknown += [f"{folder.name}: {name}" for name in lacking]
    lines.append(f"| all | | | | | | | {number(grand)} | {number(grand_ti / 1e6, 1)} |")
    if unknown:
        lines.append("")
        lines.append(f"No CPU-s in the logs of: {', '.join(unknown)} (not in the total).")
    return "\n".join(lines) + "\n"


def main(argv):
    if not argv:
        print("usage: cost_table.py RUN_FOLDER [RUN_FOLDER ...]", file=sys.stderr)
        return 2
    try:
        text = table(argv)
    except (CostError, OSError) as error:
        print(f"cost_table: error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
