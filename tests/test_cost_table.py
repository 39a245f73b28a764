"""Tests of the cost table (scripts/cost_table.py) on a small run folder of known answers
(tests/cases/cost_run): the flattened device count, the last rusage block, the typical run, the
sums over runs and fault reruns, and folders or logs that must fail."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import cost_table  # noqa: E402

CASE = Path(__file__).parent / "cases" / "cost_run"


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "amaquad"
    shutil.copytree(CASE, copy)
    return copy


def row(text, bench):
    found = [line for line in text.splitlines() if line.startswith(f"| {bench} ")]
    assert len(found) == 1, text
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_devices_of_a_nested_deck():
    # dut: m1, xn (kit MOS), xr (kit resistor), c1 and inner twice (a kit PMOS and a resistor each); vdd on top
    assert cost_table.count_devices(CASE / "spec/impulse/tt/run.sp") == (4, 5)
    assert cost_table.count_devices(CASE / "spec/model/tt/settle/run.sp") == (1, 1)


def test_the_last_rusage_block_counts():
    got = cost_table.rusage((CASE / "spec/impulse/tt/run.log").read_text())
    assert got == {"accepted": 1000, "rejected": 250, "cpu": 12.5, "iterations": 5000}


def test_table_of_known_answers(run):
    text = cost_table.table([run])
    impulse = row(text, "amaquad: impulse")
    # the tt run is the one run, though ff_hot comes first by name and reads more
    assert impulse[1:6] == ["4 / 5", "1,000", "250", "5,000", "12"]
    assert impulse[6].startswith("3 (2 plain, 1 mismatch samples")
    assert impulse[7] == "66"                       # 12.5 + 40 + 13.5
    model = row(text, "amaquad: model")
    # the command bench: its own cpu_s; its decks' timepoints and iterations add up; its fault rerun counts
    assert model[2:6] == ["1,300", "250", "5,200", "60"]
    assert model[6] == "2 (1 plain, 1 fault reruns)" and model[7] == "80"
    flow = row(text, "amaquad: flow")
    assert flow[5] == "not in its log" and "No CPU-s in the logs of: amaquad: flow" in text
    assert flow[8] == "-"
    assert row(text, "all")[7] == "146"


def test_transistor_iterations_of_known_answers(run):
    rows, cpu, ti, _ = cost_table.rows_of("amaquad", cost_table.collect(run))
    # impulse: 4 transistors x (5,000 + 15,000 + 5,500); model: its impulse deck 4 x 4,000, its settle
    # deck 1 x 1,200, and the fault's settle rerun 1 x 1,100 (the one run's transistors)
    assert ti == 4 * 25500 + 4 * 4000 + 1 * 1200 + 1 * 1100
    # in millions, one decimal, in the table
    benches = cost_table.collect(run)
    assert cost_table.transistor_iterations(benches["impulse"]["spec"], {".": 4}) == 102000
    # a deck that the one run lacks fails
    with pytest.raises(cost_table.CostError):
        cost_table.transistor_iterations(benches["model"]["faults"], {"impulse": 4})
    # a second attempt counts with its first attempt's deck; a retry of a deck that is not there fails
    retried = [{"folder": run, "decks": {"impulse": 100, "impulse_retry": 300}}]
    assert cost_table.transistor_iterations(retried, {"impulse": 4, "settle": 1}) == 1600
    with pytest.raises(cost_table.CostError):
        cost_table.transistor_iterations(retried, {"settle": 1})


def test_the_typical_run_whatever_the_order(run):
    # swap the two corners' logs: the one run follows the tt folder
    tt, ff = run / "spec/impulse/tt/run.log", run / "spec/impulse/ff_hot/run.log"
    a, b = tt.read_text(), ff.read_text()
    tt.write_text(b)
    ff.write_text(a)
    impulse = row(cost_table.table([run]), "amaquad: impulse")
    assert impulse[2:6] == ["3,000", "700", "15,000", "40"] and impulse[7] == "66"
    # the sum over runs is the same; the one run's transistors are the same deck's
    _, _, ti, _ = cost_table.rows_of("amaquad", {"impulse": cost_table.collect(run)["impulse"]})
    assert ti == 4 * 25500


@pytest.mark.parametrize("breakage", ["garbled", "no_log", "no_rejected", "no_iterations", "no_spec",
                                      "missing_include", "no_top", "garbled_iterations"])
def test_broken_folders_fail(run, breakage):
    if breakage == "garbled":
        (run / "spec/impulse/ff_hot/run.log").write_text("Accepted timepoints = 3,000\nRejected timepoints = x\n")
    elif breakage == "no_log":
        (run / "spec/impulse/ff_hot/run.log").unlink()
    elif breakage == "no_rejected":
        (run / "spec/impulse/ff_hot/run.log").write_text("Accepted timepoints = 3000\nTotal analysis time (seconds) = 40\n")
    elif breakage == "no_iterations":
        (run / "spec/impulse/ff_hot/run.log").write_text("Accepted timepoints = 3000\nRejected timepoints = 700\n"
                                                         "Total analysis time (seconds) = 40\n")
    elif breakage == "garbled_iterations":
        log = run / "spec/impulse/ff_hot/run.log"
        log.write_text(log.read_text().replace("Total iterations = 15000", "Total iterations = 15k"))
    elif breakage == "no_spec":
        shutil.rmtree(run / "spec")
    elif breakage == "missing_include":
        (run / "spec/impulse/tt/cells.spice").unlink()
    elif breakage == "no_top":
        (run / "spec/impulse/tt/run.sp").write_text("* nothing\n.subckt a p\nr1 p 0 1\n.ends\n.end\n")
    with pytest.raises(cost_table.CostError):
        cost_table.table([run])


def test_command_line(run):
    done = subprocess.run([sys.executable, str(ROOT / "scripts/cost_table.py"), str(run)], capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout.startswith("| bench |")
    done = subprocess.run([sys.executable, str(ROOT / "scripts/cost_table.py"), str(run / "nothing")], capture_output=True, text=True)
    assert done.returncode == 1 and "error" in done.stderr
    done = subprocess.run([sys.executable, str(ROOT / "scripts/cost_table.py")], capture_output=True, text=True)
    assert done.returncode == 2


def test_the_typical_run_with_a_condition(run):
    # runs named by corner and condition, as a row's `at` names them: the tt one is the one run
    for old, new in (("tt", "tt_drift_1"), ("ff_hot", "ff_hot_drift_1")):
        (run / "spec/impulse" / old).rename(run / "spec/impulse" / new)
    impulse = row(cost_table.table([run]), "amaquad: impulse")
    assert impulse[2:6] == ["1,000", "250", "5,000", "12"]
