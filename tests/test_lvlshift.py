"""meas/lvlshift.py on synthetic records with known answers (written as ngspice's wrdata writes them)."""
import shutil
from pathlib import Path

import numpy as np
import pytest

from meas import MeasureError, lvlshift

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
NS = 1e-9


def write(path, time, columns):
    path.write_text("\n".join(" ".join(f"{t:.12e} {c[k]:.12e}" for c in columns) for k, t in enumerate(time)) + "\n")


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def ramp(time, start, stop, v0, v1):
    """v0 before start, v1 after stop, a straight line between."""
    return np.interp(time, [start, stop], [v0, v1])


def record(run_dir, late="fast", rst=None, vdda_end=VDD, idda=-2e-6, stop=2e-6):
    """vdda ramps to VDD in 100 ns; rst follows it (settles at 90 ns, where vdda passes 0.9 VDD);
    clk stays at 0 V (settles at 0); bias_en falls from 0.5 V at 200 ns to 0 at 300 ns (crosses 0.12 V
    at 276 ns); the line `late` sits at VDD until 400 ns and falls to 0 by 500 ns (crosses 0.12 V at
    490 ns); the other low line falls from VDD at 100 ns to 0 at 200 ns (crosses at 190 ns)."""
    time = np.unique(np.concatenate([np.linspace(0, stop, 2001), [90 * NS, 276 * NS, 490 * NS]]))
    vdda = ramp(time, 0, 100 * NS, 0, vdda_end)
    lines = {"bias_en": ramp(time, 200 * NS, 300 * NS, 0.5, 0.0),
             "clk": np.zeros_like(time),
             "rst": vdda.copy() if rst is None else rst(time)}
    other = "clk_en" if late == "fast" else "fast"
    lines[late] = ramp(time, 400 * NS, 500 * NS, VDD, 0.0)
    lines[other] = ramp(time, 100 * NS, 200 * NS, VDD, 0.0)
    columns = [vdda] + [lines[name] for name in lvlshift.LINES] + [np.full_like(time, idda)]
    write(run_dir / "lvlshift.txt", time, columns)


@pytest.mark.parametrize("late", ["fast", "clk_en"])
def test_known_times_and_the_latest_in_either_place(run_dir, late):
    record(run_dir, late=late)
    got = lvlshift.figures()
    assert got["rst_us"] == pytest.approx(0.090, abs=1e-4)
    assert got["clk_us"] == 0.0
    assert got["bias_en_us"] == pytest.approx(0.276, abs=1e-4)
    assert got[f"{late}_us"] == pytest.approx(0.490, abs=1e-4)
    other = "clk_en" if late == "fast" else "fast"
    assert got[f"{other}_us"] == pytest.approx(0.190, abs=1e-4)
    assert got["lvl_settle_us"] == pytest.approx(0.490, abs=1e-4)


def test_current_into_the_pin_has_its_sign_and_size(run_dir):
    record(run_dir, idda=-2e-6)
    assert lvlshift.figures()["idda_ua"] == pytest.approx(2.0, rel=1e-6)
    record(run_dir, idda=+0.5e-6)
    assert lvlshift.figures()["idda_ua"] == pytest.approx(-0.5, rel=1e-6)


def test_mean_over_the_tail_only():
    time = np.linspace(0, 2e-6, 201)
    value = np.where(time < 1.5e-6, 5.0, 1.0)
    assert lvlshift.mean_tail(time, value, 0.5e-6) == pytest.approx(1.0, rel=1e-9)
    with pytest.raises(MeasureError):
        lvlshift.mean_tail(time, value, 3e-6)


def test_rst_low_is_not_its_power_down_state(run_dir, capsys):
    # rst that follows the low lines (a swapped polarity) ends a whole vdda from its rail: no settling
    # figure, and lvl_end_mv reads vdda
    record(run_dir, rst=lambda t: np.zeros_like(t))
    got = lvlshift.figures()
    assert "lvl_settle_us" not in got and "rst_us" not in got and "not settled: rst" in capsys.readouterr().out
    assert got["lvl_end_mv"] == pytest.approx(1e3 * VDD, rel=1e-6)


def test_a_line_that_leaves_its_state_at_the_end_has_not_settled(run_dir):
    # rst leaves vdda for 0.5 V near the end: no settling figure, lvl_end_mv is VDD - 0.5 V; the other
    # lines end on their rails, so with rst settled lvl_end_mv reads 0
    record(run_dir, rst=lambda t: np.where(t < 1.9e-6, ramp(t, 0, 100 * NS, 0, VDD), 0.5))
    got = lvlshift.figures()
    assert "lvl_settle_us" not in got and got["lvl_end_mv"] == pytest.approx(1e3 * (VDD - 0.5), rel=1e-6)
    record(run_dir)
    assert lvlshift.figures()["lvl_end_mv"] == pytest.approx(0.0, abs=1e-6)


def test_vdda_at_another_level_fails(run_dir):
    record(run_dir, vdda_end=1.32)
    with pytest.raises(MeasureError, match="corner"):
        lvlshift.figures()


def test_record_that_starts_after_the_ramp_fails(run_dir):
    record(run_dir)
    path = run_dir / "lvlshift.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(f"{float(w) + 0.2e-6:.12e}" if k % 2 == 0 else w for k, w in enumerate(row))
                              for row in rows) + "\n")
    with pytest.raises(MeasureError, match="ramp's start"):
        lvlshift.figures()


def test_missing_record_fails(run_dir):
    with pytest.raises(MeasureError, match="no such file"):
        lvlshift.figures()


def test_garbled_record_fails(run_dir):
    # tests/cases/lvlshift_garbled.txt: three rows of the right width, one word not a number
    shutil.copy(CASES / "lvlshift_garbled.txt", run_dir / "lvlshift.txt")
    with pytest.raises(MeasureError, match="not a row of numbers"):
        lvlshift.figures()

