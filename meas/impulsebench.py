"""The impulse bench (signoff/amaquad.toml, bench impulse): benches/impulse.sp in its own ngspice for
each corner and mismatch sample, measured by meas/impulse.py. A command bench, run by signoff with
SIGNOFF_HEADER (the corner's models, options and mismatch seed), SIGNOFF_NETLIST and SIGNOFF_DIR set;
the runner (meas/spicerun.py) writes the deck and judges its log, and fails a run whose co-simulated
sequencer did not load.

Why a command and not a deck: now and then a mismatch sample's transient stops with "timestep too
small" on a phase edge (Design failures, "Run cost": samples 5, 12 and 9 in turn, each time another
one when anything in the numerics moved), and the cause is not isolated. A stopped transient runs
once more in a new ngspice (the co-simulated sequencer runs once a process, so the deck itself can't
repeat its tran) with ngspice's own tolerances, vntol 1 uV and abstol 1 pA, in place of the deck's
10 uV and 10 pA: the same circuit and the same mismatch (the header's seed), tighter tolerances. A
second stop, or any other failure, fails the run. Prints meas/impulse.py's figures, tran_attempts
(1, or 2 where the first transient stopped) and cpu_s (both attempts); the first attempt's log,
with ngspice's message, stays in the run's impulse/ folder.
"""
import sys

from . import MeasureError
from . import impulse
from .spicerun import Steps, main, ngspice, with_dir

DECK = "benches/impulse.sp"
# The deck's numerics: its option line and its transient (step limit and record), as they stand in
# benches/impulse.sp; a run at other numerics replaces these two lines.
OPTIONS = ".option vntol=1e-5 abstol=1e-11 rshunt=1e12"
TRAN = "tran 1n 27.6u uic"
# The second attempt after a stop: the numerics of the runs of 2026-12-25 (reltol 1e-3 from
# [spice], a 1 ns step limit, ngspice's own chgtol) with vntol and abstol at ngspice's own 1e-6 and
# 1e-12, whatever the deck's first attempt loosened (R40).
RETRY = {OPTIONS: ".option vntol=1e-6 abstol=1e-12 rshunt=1e12", TRAN: "tran 1n 27.6u uic"}
# The numerics reference (make numerics, outside CI; R40): a 0.25 ns step limit at reltol 1e-4, the
# rest as the retry's; its own retry the same with vntol and abstol as the deck's.
REFERENCE = {OPTIONS: ".option vntol=1e-5 abstol=1e-11 rshunt=1e12 reltol=1e-4", TRAN: "tran 0.25n 27.6u uic"}
REFERENCE_RETRY = {OPTIONS: ".option vntol=1e-6 abstol=1e-12 rshunt=1e12 reltol=1e-4", TRAN: "tran 0.25n 27.6u uic"}


def line_edits(numerics):
    """(old, new) line pairs of the deck for a numerics table; lines that stay are left out."""
    return [(old, new) for old, new in numerics.items() if old != new]


def impulse_run(name="impulse", run=ngspice, numerics=None, retry=RETRY):
    """(run folder, attempts) of benches/impulse.sp in SIGNOFF_DIR/name, or name_retry after a stop.
    numerics: the deck's lines to replace in the first attempt (none: the deck as it stands);
    retry: those of the second attempt."""
    try:
        folder, _ = run(DECK, name, edits=line_edits(numerics or {}))
        return folder, 1
    except MeasureError as error:
        if "timestep too small" not in str(error).lower():
            raise
        # the first attempt's ngspice log stays in its folder; what is printed here is the bench's
        # account of it, and tran_attempts = 2 among the figures
        print(f"{name}: attempt 1 ended short of its record (its log: {name}/run.log); attempt 2 in a new "
              f"ngspice: {' / '.join(retry.values())}", file=sys.stderr)
    folder, _ = run(DECK, name + "_retry", edits=line_edits(retry))
    return folder, 2


def run(reference=False):
    """The bench's figures; reference=True runs the numerics reference (REFERENCE) instead."""
    step = Steps()
    if reference:
        folder, attempts = step("impulse", lambda: impulse_run(numerics=REFERENCE, retry=REFERENCE_RETRY))
    else:
        folder, attempts = step("impulse", impulse_run)
    figures = with_dir(folder, impulse.figures)
    figures["tran_attempts"] = attempts
    figures["cpu_s"] = step.figures()["cpu_s"]
    return figures


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["--reference"]):
        sys.exit("usage: python3 -m meas.impulsebench [--reference]")
    sys.exit(main(lambda: run(reference=sys.argv[1:] == ["--reference"]), "impulse"))
