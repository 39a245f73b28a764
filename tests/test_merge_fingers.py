"""Tests of scripts/merge_fingers.py on a small extraction of known answer
(tests/cases/fingers_extracted.spice): parallel fingers join, a finger drawn the other way round
gives its junctions to the right side, other lengths, widths, nets and models stay apart, other
lines are kept, and unreadable inputs fail."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402

CASE = Path(__file__).parent / "cases" / "fingers_extracted.spice"


def params(line):
    return dict(item.split("=", 1) for item in line.split()[6:])


def merged():
    lines, fingers, devices = merge_fingers.merge(CASE.read_text().splitlines())
    return lines, fingers, devices


def test_counts():
    _, fingers, devices = merged()
    assert (fingers, devices) == (7, 5)


def test_two_fingers_either_way_round_join():
    lines, _, _ = merged()
    (x0,) = [line for line in lines if line.startswith("X0 ")]
    assert x0.split()[1:6] == ["a", "g", "vss", "vss", "sg13_lv_nmos"]
    p = params(x0)
    assert float(p["w"]) == pytest.approx(10e-6) and p["ng"] == "2" and p["l"] == "2u"
    # X1 runs vss -> a: its as (4p) is on a, the drain of X0's orientation
    assert float(p["ad"]) == pytest.approx(1e-12 + 4e-12) and float(p["as"]) == pytest.approx(2e-12 + 3e-12)
    assert float(p["pd"]) == pytest.approx(4e-6 + 10e-6) and float(p["ps"]) == pytest.approx(6e-6 + 8e-6)
    assert p["pre_layout"] == "0"
    assert not any(line.startswith("X1 ") for line in lines)


def test_other_length_width_drain_or_model_stay_apart():
    lines, _, _ = merged()
    names = [line.split()[0] for line in lines if line.startswith("X")]
    assert names == ["X0", "X2", "X3", "X4", "X5", "X7", "X8"]
    (x4,) = [line for line in lines if line.startswith("X4 ")]
    assert params(x4)["ng"] == "1" and float(params(x4)["w"]) == pytest.approx(10e-6)
    (x5,) = [line for line in lines if line.startswith("X5 ")]
    assert params(x5)["ng"] == "2" and float(params(x5)["w"]) == pytest.approx(16e-6)


def test_other_lines_kept():
    lines, _, _ = merged()
    for kept in ("X7 a b cap_cmim l=10u w=10u", "X8 a b vss rppd l=11u w=1u", "C0 a b 1.5f",
                 "Rfloat0 n1 0 1e15", ".subckt cell a b g vdd vss", ".ends cell"):
        assert kept in lines


@pytest.mark.parametrize("text,unit", [("1.5u", 1.5e-6), ("0.15076n", 0.15076e-9), ("2e-6", 2e-6),
                                       ("10meg", 1e7), ("3", 3.0), ("64.67999u", 64.67999e-6)])
def test_values(text, unit):
    assert merge_fingers.value(text) == pytest.approx(unit)


@pytest.mark.parametrize("bad", ["X0 a g s b sg13_lv_nmos w=1u", "X0 a g s b sg13_lv_nmos w=1x l=1u",
                                 "X0 a g s b sg13_lv_nmos w=1u l=1u as", "C0 a b 1f"])
def test_unreadable_or_empty_fails(bad):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge([bad])


def test_command(tmp_path):
    out = tmp_path / "out.spice"
    done = subprocess.run([sys.executable, str(ROOT / "scripts/merge_fingers.py"), str(CASE), str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 0 and "7 MOS fingers as 5 devices" in done.stdout
    assert out.read_text().count("sg13_lv_") == 5
    missing = subprocess.run([sys.executable, str(ROOT / "scripts/merge_fingers.py"), str(tmp_path / "none"),
                              str(out)], capture_output=True, text=True)
    assert missing.returncode != 0
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("X0 a g s b sg13_lv_nmos w=1u l=1u\n+ as=1p\n")
    assert subprocess.run([sys.executable, str(ROOT / "scripts/merge_fingers.py"), str(garbled), str(out)],
                          capture_output=True, text=True).returncode != 0
