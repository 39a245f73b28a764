"""The load check of the sequencer's co-simulation for the plain decks that include its view
(benches/seq_cosim.sp, tone.sp, stress.sp): their post scripts read the deck's ngspice log, run.log in
the run folder, and fail the run where d_cosim did not load its .vvp (meas/spicerun.py check_cosim:
d_cosim only warns, and the run goes on with no sequencer). The command benches check their own logs.

    python3 -m meas.cosim    the check alone (the seq_cosim bench's post): prints nothing, exits 1
                             with the cause where the co-simulation did not load
"""
import sys

from . import MeasureError
from .bench import main, run_file
from .spicerun import check_cosim


def check(name="run.log"):
    """Fail where the run folder's ngspice log is missing or says that the co-simulation did not load."""
    path = run_file(name)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (the deck's ngspice log, which the co-simulation check reads)")
    check_cosim(path.read_text(errors="replace"), str(path))


def checked(figures):
    """figures(), after check()."""
    def run():
        check()
        return figures()
    return run


if __name__ == "__main__":
    sys.exit(main(checked(dict)))
