"""doc/figures.py: the datasheet's table from a run's values (tests/cases/figures: a made-up run)."""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import figures  # noqa: E402

CASE = ROOT / "tests" / "cases" / "figures" / "amaquad"


def line_of(lines, name):
    (hit,) = [line for line in lines if line.startswith(f"| {name} |")]
    return [c.strip() for c in hit.strip("|").split("|")]


def test_worst_of_each_corner_and_the_samples():
    lines = figures.section(CASE)
    f0 = line_of(lines, "f0")
    assert f0[3:6] == ["497.4", "497.1", ""]
    # a max row takes the greatest (13.7 listed second, 16.2 first), a min row the least
    assert line_of(lines, "wakeup_vg1_cm")[3] == "13.7"
    assert line_of(lines, "wakeup_vg2_cm")[3] == "16.2"
    assert line_of(lines, "stress_margin")[5] == "-27.3"
    assert line_of(lines, "pm_ota1")[3:6] == ["75.2", "", "68"]
    assert line_of(lines, "f0_mismatch")[6] == "tt, 3sigma of 20 samples: 497.3 to 497.6"
    assert line_of(lines, "f0_mismatch")[3] == ""
    assert line_of(lines, "f0")[8] == "not in the run's table"


def test_worst_in_both_orders():
    row = {"min": 0}
    assert figures.worst(row, [3.0, 1.0]) == figures.worst(row, [1.0, 3.0]) == 1.0
    row = {"min": -10, "max": 10}
    assert figures.worst(row, [-9.0, 2.0]) == figures.worst(row, [2.0, -9.0]) == -9.0


def test_missing_run_fails_and_writes_nothing(tmp_path):
    out = tmp_path / "figures.md"
    assert figures.main(str(tmp_path / "amaquad"), out=str(out)) == 1
    assert not out.exists()


@pytest.mark.parametrize("bad", ["f0,tt,abc,kHz,schematic", "f0,tt,497", "f0,,497,kHz,schematic",
                                 "nokit_row,tt,1,,schematic"])
def test_garbled_values_fail(tmp_path, bad):
    run = tmp_path / "amaquad"
    shutil.copytree(CASE, run)
    with (run / "spec" / "values.csv").open("a") as f:
        f.write(bad + "\n")
    with pytest.raises(figures.FigureError):
        figures.section(run)


def test_missing_header_fails(tmp_path):
    run = tmp_path / "amaquad"
    shutil.copytree(CASE, run)
    text = (run / "spec" / "values.csv").read_text().split("\n", 1)[1]
    (run / "spec" / "values.csv").write_text(text)
    with pytest.raises(figures.FigureError):
        figures.section(run)
