"""Tests of meas/numerics.py: the impulse's errors against the numerics reference (R40). The cases
(tests/cases/numerics/) give a reference and today's run at two corners and candidates around them."""
from pathlib import Path

import pytest

from meas import MeasureError
from meas import numerics

CASES = Path(__file__).resolve().parent / "cases" / "numerics"


def run(*names):
    return numerics.main([str(CASES / n) for n in names])


def test_errors_against_the_reference_in_their_units():
    # f0 and Q in % of the reference, gain in dB, vos in mV; the sign is the run's less the reference's
    assert numerics.error("f0_khz", 500.5, 500.0) == pytest.approx(0.1)
    assert numerics.error("f0_khz", 500.0, 500.5) == pytest.approx(-0.0999001)
    assert numerics.error("q", 4.95, 5.0) == pytest.approx(-1.0)
    assert numerics.error("gain_db", 0.31, 0.3) == pytest.approx(0.01)
    assert numerics.error("vos_mv", -1.03, -1.0) == pytest.approx(-0.03)


def test_today_at_the_cases_errs_as_written():
    ref = numerics.read_bench(CASES / "reference")
    today = numerics.read_bench(CASES / "today", list(ref))
    rows, verdicts = numerics.compare(ref, [today])
    got = {(c, n): e[0] for c, n, _, e in rows}
    assert got[("tt", "f0_khz")] == pytest.approx(0.02)
    assert got[("tt", "q")] == pytest.approx(-0.2)
    assert got[("ff_hot", "vos_mv")] == pytest.approx(-0.03)
    assert verdicts == []


def test_a_candidate_within_todays_errors_or_the_tolerances_is_accepted(capsys):
    assert run("reference", "today", "within") == 0
    assert capsys.readouterr().out.strip().endswith("accepted")


def test_the_larger_of_todays_error_and_the_tolerance_bounds():
    today = {"f0_khz": 0.02, "q": -0.2, "gain_db": 0.005, "vos_mv": -0.03, "settle_pct": 0.0}
    same = dict(today)
    assert numerics.accepted(today, same)
    # f0: 0.03 % is over today's 0.02 % and over the 0.01 % tolerance, in either sign
    assert not numerics.accepted(today, dict(today, f0_khz=0.03))
    assert not numerics.accepted(today, dict(today, f0_khz=-0.03))
    # gain: today's 0.005 dB is under the 0.01 dB tolerance, so 0.009 dB passes and 0.011 does not
    assert numerics.accepted(today, dict(today, gain_db=-0.009))
    assert not numerics.accepted(today, dict(today, gain_db=0.011))
    # the same test with today's and the candidate's roles swapped: a better candidate passes,
    # today's figures judged against a better day do not
    better = dict(today, q=-0.05, f0_khz=0.001)
    worse = dict(today, q=-0.3)
    assert numerics.accepted(today, better)
    assert not numerics.accepted(today, worse)
    assert numerics.accepted(worse, today)
    # settle_pct has no tolerance and judges nothing
    assert numerics.accepted(today, dict(today, settle_pct=5.0))


def test_a_candidate_over_both_is_not_accepted(capsys):
    assert run("reference", "today", "within", "f0_off") == 0
    out = capsys.readouterr().out.strip().splitlines()
    assert out[-2].endswith("within): accepted")
    assert out[-1].endswith("f0_off): not accepted")


def test_a_retried_transient_is_not_accepted(capsys):
    assert run("reference", "today", "retried") == 0
    assert capsys.readouterr().out.strip().endswith("not accepted")


@pytest.mark.parametrize("case", ["garbled", "twice", "missing_corner", "no_such_run"])
def test_a_garbled_or_missing_run_fails(case, capsys):
    assert run("reference", "today", case) == 1
    assert "numerics: error" in capsys.readouterr().err


def test_a_missing_reference_fails():
    with pytest.raises(MeasureError):
        numerics.read_bench(CASES / "no_such_run")
    assert run("no_such_run", "today") == 1
