"""Tests of meas/stress.py, the stress bench's figures (records: tests/cases/stress_records.py, which
states each record's known answer).

- A record with known voltages on known devices: xb3n.mp's row catches a swapped gate and drain
  (its |vgs| would read 0.7, not 0.65) and the strict 0.2 us window (a spike at 0.2 us itself).
- The worst over devices, picked in both orders of two devices with unequal values.
- The deck writes the vectors that the script reads, in its order.
- Records that must fail: missing, garbled, a vector short, ending before the output's span.
- The post with a good record fails where the deck's log is missing or says that the co-simulated
  sequencer did not load (tests/cases/cosim_*.txt, meas/cosim.py).
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from meas import MeasureError, stress
from meas.waveform import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def approx(value):
    return pytest.approx(value, rel=1e-9, abs=1e-12)


def known():
    return read_wrdata(CASES / "stress_known.txt", stress.NODES)


def test_known_record():
    rows, holder, out = stress.figures_of(known())
    assert rows["xb3n.mp"] == approx((0.65, 1.35, 0.65, 1.35))
    assert rows["xb3n.mt"] == approx((1.3, 0.7, 0.7, 1.3))
    assert rows["xb5p.mp"] == approx((0.6, 1.25, 0.6, 1.25))
    # blr at 2.0 V at 0.2 us itself: outside the window, inside the whole run
    assert rows["xr1op"] == approx((0.0, 0.0, 0.0, 1.4))
    # bl2 at 2.2 V at 0.1 us
    assert rows["xbl2.mbi"][3] == approx(1.6)
    assert out == {"vgs_max_v": approx(1.3), "vgd_max_v": approx(1.35), "vgb_max_v": approx(1.2),
                   "vall_max_v": approx(1.6), "vdd_v": approx(1.2), "margin_mv": approx(-150),
                   "vod_max": approx(0.2), "vod_min": approx(-0.1), "vod_pp_mv": approx(300)}
    assert holder["vgs_max_v"] == "xb3n.mt" and holder["vgd_max_v"] == "xb3n.mp"


@pytest.mark.parametrize("order", [["xb3n.mp", "xb5p.mp"], ["xb5p.mp", "xb3n.mp"]])
def test_worst_of_two_devices_in_either_order(order):
    table = {row[0]: row for row in stress.DEVICES}
    rows, holder, out = stress.figures_of(known(), [table[name] for name in order])
    assert out["vgd_max_v"] == approx(1.35) and holder["vgd_max_v"] == "xb3n.mp"
    assert out["vgs_max_v"] == approx(0.65) and holder["vgs_max_v"] == "xb3n.mp"
    assert out["margin_mv"] == approx(-150)


@pytest.mark.parametrize("order", [["a", "b"], ["b", "a"]])
def test_worst_takes_each_figure_from_its_own_device(order):
    values = {"a": (1.0, 2.0, 0.5, 2.5), "b": (1.5, 1.0, 0.7, 2.0)}
    out, holder = stress.worst({name: values[name] for name in order})
    assert out == {"vgs_max_v": 1.5, "vgd_max_v": 2.0, "vgb_max_v": 0.7, "vall_max_v": 2.5}
    assert holder == {"vgs_max_v": "b", "vgd_max_v": "a", "vgb_max_v": "b", "vall_max_v": "a"}


def vector(node):
    """The ngspice vector of a node of NODES in benches/stress.sp."""
    if node in ("vdda", "vcm", "outp", "outn"):
        return f"v({node})"
    if node in ("v1p", "v1n", "p1d", "p2d", "rst_int"):
        return f"v(xdut.{node})"
    if re.fullmatch(r"g[35][pn]|bl[12r]", node):
        return f"v(xdut.xint.{node})"
    return f"v(xdut.xint.xnet.{node})"


def wrdata_of(deck, name):
    text = re.sub(r"\n\+", " ", deck.read_text())
    (line,) = [line for line in text.splitlines() if line.startswith(f"wrdata {name} ")]
    return line.split()[2:]


def test_deck_writes_the_nodes_in_order():
    assert wrdata_of(ROOT / "benches" / "stress.sp", "stress.txt") == [vector(node) for node in stress.NODES]


def test_every_device_node_is_written():
    for name, *nodes, _ in stress.DEVICES:
        assert all(node == "0" or node in stress.NODES for node in nodes), name


@pytest.mark.parametrize("case", ["stress_short.txt", "stress_garbled.txt", "stress_missing.txt", "no_such_record.txt"])
def test_bad_records_fail(case):
    with pytest.raises(MeasureError):
        stress.figures_of(read_wrdata(CASES / case, stress.NODES))


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "meas.stress"], cwd=ROOT, env=env, capture_output=True, text=True)


def test_post_prints_the_figures(tmp_path):
    shutil.copy(CASES / "stress_known.txt", tmp_path / "stress.txt")
    shutil.copy(CASES / "cosim_loaded.txt", tmp_path / "run.log")
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "margin_mv = -150\n" in done.stdout and "vod_pp_mv = 300\n" in done.stdout
    assert "xb3n.mp 0.65 1.35 0.65 1.35\n" in done.stdout


@pytest.mark.parametrize("case", [None, "stress_garbled.txt"])
def test_post_fails_without_a_good_record(tmp_path, case):
    if case:
        shutil.copy(CASES / case, tmp_path / "stress.txt")
    shutil.copy(CASES / "cosim_loaded.txt", tmp_path / "run.log")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout


@pytest.mark.parametrize("log", [None, "cosim_unloaded.txt"])
def test_post_fails_where_the_co_simulation_did_not_load(tmp_path, log):
    # a good record, but the deck's log is missing or says that d_cosim found no .vvp (R43)
    shutil.copy(CASES / "stress_known.txt", tmp_path / "stress.txt")
    if log:
        shutil.copy(CASES / log, tmp_path / "run.log")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout
    assert ("co-simulation did not load" if log else "run.log: no such file") in done.stderr
