"""Tests of meas/switch.py, the switch bench's figures (records: tests/cases/switch_records.py, which
states each record's known answer).

- A record with known gds and levels at each read: each device holds its values at its own phase's
  reads and 1 nS at the other's, and vcm, outn differ between the reads, so that a read at the
  wrong phase or instant, a swapped gate and channel or a factor of 2 moves a figure.
- The halves exchanged (p for n): every worst and least stays, from the other half.
- The deck writes the vectors that the script reads, in its order.
- Records that must fail: missing, garbled, off phase.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from meas import MeasureError, switch
from meas.waveform import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

KNOWN = {"ron_b5_max": 140, "ron_b5_min": 100, "ron_b3_max": 99, "ron_b3_min": 80, "ron_v5_max": 270,
         "ron_v3_max": 300, "ron_t5_max": 190, "ron_t3_max": 80, "rc_c5_ns": 0.8372, "rc_c3_ns": 0.525,
         "k_boot_min": 0.65, "k_boot_max": 0.7, "k_line_min": 0.7, "k_line_max": 0.75, "vgs_close_max_v": 1.2,
         "g_b5_us": 1e4, "g_b3_us": 1e6 / 90, "g_v5_us": 5e3, "g_v3_us": 1e6 / 300, "lvl_boot_v": 0.8,
         "lvl_boot3_v": 0.78, "lvl_bl1_v": 0.9, "lvl_bl2_v": 0.84, "pd_boost_max_v": 0.05, "first_k_bl1": 0.7,
         "rst_k_start": 0.65, "rst_k_end": 0.625, "rst_droop_mv": 30, "ron_rst_end_ohm": 500}


def known():
    return read_wrdata(CASES / "switch_known.txt", switch.COLUMNS)


def figures(wave):
    return switch.figures_of(switch.reads_of(wave))


def test_known_record():
    out = figures(known())
    assert list(out) == list(KNOWN)
    for name, value in KNOWN.items():
        assert out[name] == pytest.approx(value, rel=1e-9), name


def test_halves_exchanged():
    wave = known()
    for p, n in (("xb5p", "xb5n"), ("xb3p", "xb3n"), ("xs5pv", "xs5nv"), ("xs3pv", "xs3nv")):
        wave[p], wave[n] = wave[n], wave[p]
    out = figures(wave)
    for name, value in KNOWN.items():
        if name in ("g_b5_us", "g_b3_us", "g_v5_us", "g_v3_us"):
            continue      # these read the p half alone
        assert out[name] == pytest.approx(value, rel=1e-9), name
    assert out["g_b5_us"] == pytest.approx(1e6 / 105, rel=1e-9)


def test_boost_is_gate_less_input():
    rows = {name: (gate, source) for name, _, gate, source, *_ in switch.DEVICES}
    assert sorted(switch.BOOTS) == sorted(rows[name] for name in ("xb5p", "xb5n", "xb3p", "xb3n"))
    assert rows["xb5p"] == ("g5p", "outp") and rows["xb3n"] == ("g3n", "v1n")


def test_reads_carry_the_deck_names():
    reads = switch.reads_of(known())
    # xb5p at phase 2 of step 1 (1969 ns), xs3pt1 at phase 1 of step 3 (2406 ns), outn at phase 2
    assert reads["g_b5p_1"] == pytest.approx(1 / 110, rel=1e-9)
    assert reads["g_t3p1_3"] == pytest.approx(1 / 80, rel=1e-9)
    assert reads["v_outn_2"] == pytest.approx(0.4, rel=1e-9)
    assert reads["v_vcm_2"] == pytest.approx(0.6, rel=1e-9)
    assert reads["pd_g3n"] == pytest.approx(0.05, rel=1e-9) and reads["pd_bl1"] == 0
    assert len(reads) == 1 + 4 * (12 + 11) + 7 + 6


def wrdata_of(deck, name):
    text = re.sub(r"\n\+", " ", deck.read_text())
    (line,) = [line for line in text.splitlines() if line.startswith(f"wrdata {name} ")]
    return line.split()[2:]


def test_deck_writes_the_columns_in_order():
    gds = [f"@n.xnet.{name}{'.xms' if name.startswith('xb') else ''}.nsg13_lv_nmos[gds]" for name, *_ in switch.DEVICES]
    assert wrdata_of(ROOT / "benches" / "switch.sp", "switch.txt") == [f"v({node})" for node in switch.NODES] + gds


@pytest.mark.parametrize("case", ["switch_offphase.txt", "switch_garbled.txt", "no_such_record.txt"])
def test_bad_records_fail(case):
    with pytest.raises(MeasureError):
        figures(read_wrdata(CASES / case, switch.COLUMNS))


def test_a_device_that_does_not_conduct_fails():
    wave = known()
    wave["xs3pt2"] = 0 * wave["xs3pt2"]
    with pytest.raises(MeasureError):
        figures(wave)


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "meas.switch"], cwd=ROOT, env=env, capture_output=True, text=True)


def test_post_prints_the_figures(tmp_path):
    shutil.copy(CASES / "switch_known.txt", tmp_path / "switch.txt")
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "ron_b5_max = 140\n" in done.stdout and "rc_c5_ns = 0.8372\n" in done.stdout


@pytest.mark.parametrize("case", [None, "switch_garbled.txt"])
def test_post_fails_without_a_good_record(tmp_path, case):
    if case:
        shutil.copy(CASES / case, tmp_path / "switch.txt")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout
