"""The impulse's figures at CI's numerics against the numerics reference (design review R40).

    python3 -m meas.numerics REFERENCE TODAY [CANDIDATE ...]

Each argument is one impulse bench's folder of a `signoff sim` run (spec/BENCH under its --out),
holding a folder a corner with the command bench's command.log (`name = value` lines). REFERENCE is
the reference's (numerics/reference.toml, bench impulse_reference: 0.25 ns step limit, reltol 1e-4);
TODAY the impulse at the numerics of the runs of 2026-12-25 (1 ns, reltol 1e-3); each CANDIDATE
another numerics. For every corner of the reference and each figure it prints the reference's value
and each run's error against it: f0 and Q in % of the reference, gain in dB, vos in mV, settle_pct
in points. A candidate is accepted at a corner where each of f0, Q, gain and vos errs by no more than
today's error there, or by no more than the tolerance (0.01% on f0, 0.1% on Q, 0.01 dB on gain, 0.05
mV on vos), whichever is larger, and its transient ran through on the first attempt
(tran_attempts = 1); the last line gives each candidate's verdict over all corners. settle_pct is
printed and judges nothing (no tolerance is set for it). A corner, a figure or a log that is missing,
a value that is no finite number, or a name printed twice fails (exit 1).
"""
import sys
from pathlib import Path

from . import MeasureError
from .spicerun import named

# figure: (kind of error, tolerance); "rel" in % of the reference, "abs" in the figure's own unit
FIGURES = {"f0_khz": ("rel", 0.01), "q": ("rel", 0.1), "gain_db": ("abs", 0.01), "vos_mv": ("abs", 0.05),
           "settle_pct": ("abs", None)}
UNITS = {"f0_khz": "%", "q": "%", "gain_db": "dB", "vos_mv": "mV", "settle_pct": "points"}


def read_log(path, names):
    """{name: value} of the `name = value` lines of a command.log for each of names (each exactly once)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    try:
        return {name: named(text, name) for name in names}
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def read_bench(folder, corners=None):
    """{corner: figures} of a bench folder (its corners, or the given ones, each required)."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder")
    if corners is None:
        corners = sorted(p.name for p in folder.iterdir() if (p / "command.log").is_file())
        if not corners:
            raise MeasureError(f"{folder}: no corner folder with a command.log")
    return {c: read_log(folder / c / "command.log", list(FIGURES) + ["tran_attempts"]) for c in corners}


def error(name, value, reference):
    """A run's error on one figure against the reference's (FIGURES gives its kind)."""
    kind, _ = FIGURES[name]
    if kind == "rel":
        if reference == 0:
            raise MeasureError(f"{name}: the reference is 0; no relative error")
        return 100 * (value - reference) / reference
    return value - reference


def accepted(today, candidate):
    """Whether a candidate's errors ({figure: error}) at one corner pass against today's: each figure
    with a tolerance errs by no more than today's error or the tolerance, whichever is larger."""
    for name, (_, tol) in FIGURES.items():
        if tol is None:
            continue
        if abs(candidate[name]) > max(abs(today[name]), tol):
            return False
    return True


def compare(reference, runs):
    """(rows, verdicts): a row a corner and figure (corner, figure, reference, [error of each run]);
    verdicts, one for each run after the first (today's): accepted at every corner and every
    transient through on its first attempt."""
    rows, verdicts = [], [True] * (len(runs) - 1)
    for corner, ref in reference.items():
        errs = []
        for run in runs:
            if corner not in run:
                raise MeasureError(f"a run has no corner {corner}")
            errs.append({n: error(n, run[corner][n], ref[n]) for n in FIGURES})
        for name in FIGURES:
            rows.append((corner, name, ref[name], [e[name] for e in errs]))
        for i, run in enumerate(runs[1:]):
            if not accepted(errs[0], errs[i + 1]) or run[corner]["tran_attempts"] != 1:
                verdicts[i] = False
    return rows, verdicts


def main(argv):
    if len(argv) < 2:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        reference = read_bench(argv[0])
        runs = [read_bench(folder, list(reference)) for folder in argv[1:]]
        rows, verdicts = compare(reference, runs)
    except MeasureError as err:
        print(f"numerics: error: {err}", file=sys.stderr)
        return 1
    names = ["today"] + [f"candidate {i + 1}" for i in range(len(runs) - 1)]
    print("| corner | figure | reference | " + " | ".join(f"{n}: error" for n in names) + " |")
    print("|---|---|---:|" + "---:|" * len(names))
    for corner, name, ref, errs in rows:
        unit = UNITS[name]
        print(f"| {corner} | {name} | {ref:.6g} | " + " | ".join(f"{e:+.4f} {unit}" for e in errs) + " |")
    attempts = [", ".join(f"{c} {int(run[c]['tran_attempts'])}" for c in reference) for run in runs]
    for name, got in zip(names, attempts):
        print(f"tran_attempts of {name}: {got}")
    for i, ok in enumerate(verdicts):
        print(f"candidate {i + 1} ({argv[i + 2]}): {'accepted' if ok else 'not accepted'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
