"""Tests of the impulse bench's run (meas/impulsebench.py): one transient, or a second, tighter one
after a stop, and nothing else retried. The runner's line edits (meas/spicerun.py edited) are tested
in tests/test_spicerun.py."""
from pathlib import Path

import pytest

from meas import MeasureError
from meas import impulsebench

ROOT = Path(__file__).resolve().parent.parent


class Runs:
    """A stand-in for spicerun.ngspice that fails the first `stops` calls with the given error."""

    def __init__(self, errors):
        self.errors = list(errors)
        self.calls = []

    def __call__(self, deck, name, edits=()):
        self.calls.append((deck, name, list(edits)))
        if self.errors:
            raise MeasureError(self.errors.pop(0))
        return Path("/runs") / name, "log"


def test_a_transient_that_runs_through_is_run_once():
    runs = Runs([])
    assert impulsebench.impulse_run(run=runs) == (Path("/runs/impulse"), 1)
    assert runs.calls == [("benches/impulse.sp", "impulse", [])]


def test_a_stopped_transient_runs_again_tighter_in_its_own_folder():
    runs = Runs(["impulse: ngspice failed (exit 0): doAnalyses: TRAN:  Timestep too small; time = 2.4128e-05"])
    assert impulsebench.impulse_run(run=runs) == (Path("/runs/impulse_retry"), 2)
    assert runs.calls[1] == ("benches/impulse.sp", "impulse_retry",
                             [(impulsebench.OPTIONS, impulsebench.RETRY[impulsebench.OPTIONS])])


def test_the_retry_is_tighter_and_keeps_the_rest():
    # vntol and abstol ten times tighter (ngspice's own), rshunt the same
    first = dict(kv.split("=") for kv in impulsebench.OPTIONS.split()[1:])
    retry = dict(kv.split("=") for kv in impulsebench.RETRY[impulsebench.OPTIONS].split()[1:])
    assert set(first) == set(retry)
    assert float(retry["vntol"]) == pytest.approx(float(first["vntol"]) / 10)
    assert float(retry["abstol"]) == pytest.approx(float(first["abstol"]) / 10)
    assert retry["rshunt"] == first["rshunt"]


def test_two_stops_fail():
    runs = Runs(["Timestep too small", "Timestep too small"])
    with pytest.raises(MeasureError):
        impulsebench.impulse_run(run=runs)
    assert len(runs.calls) == 2


def test_another_failure_is_not_retried():
    runs = Runs(["impulse: ngspice failed (exit 1): Error: unknown model type"])
    with pytest.raises(MeasureError):
        impulsebench.impulse_run(run=runs)
    assert len(runs.calls) == 1


def test_the_deck_holds_the_options_line_once():
    lines = (ROOT / impulsebench.DECK).read_text().split("\n")
    assert lines.count(impulsebench.OPTIONS) == 1
    assert lines.count(impulsebench.TRAN) == 1


def options_of(line):
    return dict(kv.split("=") for kv in line.split()[1:])


def test_the_retry_restores_the_runs_of_2026_12_25_whatever_the_deck_loosens():
    # reltol from [spice] (no reltol in the line), ngspice's own chgtol (none in the line), 1 ns steps
    retry = options_of(impulsebench.RETRY[impulsebench.OPTIONS])
    assert set(retry) == {"vntol", "abstol", "rshunt"}
    assert impulsebench.RETRY[impulsebench.TRAN] == "tran 1n 27.6u uic"
    assert set(impulsebench.RETRY) == {impulsebench.OPTIONS, impulsebench.TRAN}


def test_the_reference_runs_a_quarter_of_the_step_at_a_tenth_of_reltol():
    runs = Runs([])
    impulsebench.impulse_run(run=runs, numerics=impulsebench.REFERENCE, retry=impulsebench.REFERENCE_RETRY)
    (_, _, edits), = runs.calls
    new = dict(edits)
    assert options_of(new[impulsebench.OPTIONS])["reltol"] == "1e-4"
    assert new[impulsebench.TRAN].split()[1] == "0.25n"
    # the record is the deck's
    assert new[impulsebench.TRAN].split()[2] == impulsebench.TRAN.split()[2]


def test_a_stopped_reference_runs_again_with_the_reference_numerics():
    runs = Runs(["Timestep too small"])
    impulsebench.impulse_run(run=runs, numerics=impulsebench.REFERENCE, retry=impulsebench.REFERENCE_RETRY)
    retry = dict(runs.calls[1][2])
    assert options_of(retry[impulsebench.OPTIONS])["reltol"] == "1e-4"
    assert options_of(retry[impulsebench.OPTIONS])["vntol"] == "1e-6"
    assert retry[impulsebench.TRAN].split()[1] == "0.25n"

