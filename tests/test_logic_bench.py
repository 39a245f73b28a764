"""Tests of scripts/logic_bench.sh (row logic_bench: the sequencer's self-checking bench around the
model, benches/seq_tb.sv). Run from the project root by `make unit`.

Known answers:
  the product as it is                     bench_failures = 0, every planned check made
  tests/faults/seq_ready_early.patch       ready one edge early: failures, and ready_time among them
  the clock gate left open after ready     only gated_edges fails (mutants made here, in tmp_path)
  fast pulsed for zero time at e2          only fast_glitch fails, once in each of the 83 wake-ups
  a plain AND as the clock gate            a gated edge at once when pd falls with clk high
  OTA offsets of 20 mV (tests/cases)       the differential output at ready is about 20 x the
                                           0.75 mV of 1 mV: ready_diff fails at all 90 readies
  model outputs at vcm + VCM_OFS in power-down   pd_out fails at all 139 power-downs
Refusals (exit non-zero, no figure): model, RTL or parameter file missing, no VCM_OFS line,
iverilog or vvp missing, and stand-in vvp runs that stop before END, exit non-zero after it, print a
garbled, missing or repeated RESULT, fewer checks than planned, or FAIL lines that disagree with
RESULT failures.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

SCRIPT = "scripts/logic_bench.sh"
RTL = Path("rtl/amaquad_seq.sv")
MODEL = Path(os.environ.get("MODEL_SV", "model/amaquad_model.sv"))
PLANNED = 51764
FULL_WAKEUPS = 2 + 55 + 26          # full, after each abort, each clock stop
READIES = FULL_WAKEUPS + 3 + 4      # and the aborts after e12 (mid-high and later) and after e13
POWER_DOWNS = 1 + 2 + 2 * 55 + 26   # first, after each full, abort and its full, each stop


NOR_FAST = """    sg13g2_nor2_1 u_fast (
        .Y(fast),
        .A(rst_int),
        .B(ready)
    );"""
ICG = """    sg13g2_lgcp_1 u_icg (
        .GCLK(gclk),
        .CLK (clk),
        .GATE(gate)
    );"""


def run(tmp_path, *args, env=None, name="run"):
    e = dict(os.environ)
    e["SIGNOFF_DIR"] = str(tmp_path / name)
    e.update(env or {})
    return subprocess.run(["sh", SCRIPT, *args], capture_output=True, text=True, env=e)


def figures(out):
    return {m.group(1): int(m.group(2)) for m in re.finditer(r"^(bench_\w+) = (\d+)$", out, re.M)}


def failed_names(tmp_path, name):
    log = (tmp_path / name / "seq_tb.log").read_text()
    return {m.group(1) for m in re.finditer(r"^FAIL (\S+) at ", log, re.M)}, log


def mutant(src, tmp_path, name, old, new):
    text = src.read_text()
    assert text.count(old) == 1, f"{name}: the line to change is not in {src} once"
    path = tmp_path / (name + src.suffix)
    path.write_text(text.replace(old, new))
    return path


def refused(proc):
    assert proc.returncode != 0, proc.stdout + proc.stderr
    assert "bench_failures" not in proc.stdout and "bench_checks" not in proc.stdout, proc.stdout
    assert "logic_bench: FAIL" in proc.stderr, proc.stderr


def test_product_clean(tmp_path):
    proc = run(tmp_path)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert figures(proc.stdout) == {"bench_checks": PLANNED, "bench_failures": 0}, proc.stdout


def test_planted_fault_caught(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(RTL, copy / "rtl")
    patch = Path("tests/faults/seq_ready_early.patch").resolve()
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=copy, check=True)
    proc = run(tmp_path, str(copy / RTL), name="fault")
    assert proc.returncode == 0, proc.stdout + proc.stderr
    got = figures(proc.stdout)
    assert got["bench_checks"] == PLANNED and got["bench_failures"] > 0, proc.stdout
    names, log = failed_names(tmp_path, "fault")
    assert {"ready", "ready_time", "order_fast"} <= names, names
    assert "u_seq.ready 1 after 11 edges, expected 0" in log


def test_gate_left_open(tmp_path):
    rtl = mutant(RTL, tmp_path, "gate_open", "assign gate = ~(pd | (b & rel & y));",
                 "assign gate = ~pd;")
    proc = run(tmp_path, str(rtl), name="gate_open")
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert figures(proc.stdout)["bench_failures"] > 0, proc.stdout
    assert failed_names(tmp_path, "gate_open")[0] == {"gated_edges"}


def test_zero_width_glitch_on_fast(tmp_path):
    """fast pulses high for zero time when bias_en rises: counted once in each full wake-up."""
    rtl = mutant(RTL, tmp_path, "glitch", NOR_FAST,
                 "    logic fast_r;\n"
                 "    always @(b) begin fast_r = 1'b1; #0 fast_r = ~(rst_int | ready); end\n"
                 "    always @(rst_int or ready) fast_r = ~(rst_int | ready);\n"
                 "    assign fast = fast_r;")
    proc = run(tmp_path, str(rtl), name="glitch")
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert figures(proc.stdout)["bench_failures"] == FULL_WAKEUPS, proc.stdout
    assert failed_names(tmp_path, "glitch")[0] == {"fast_glitch"}


def test_clock_gate_without_latch(tmp_path):
    """A plain AND for the clock gate: pd falling with clk high gives a runt gated edge at once."""
    rtl = mutant(RTL, tmp_path, "no_latch", ICG, "    assign gclk = clk & gate;")
    proc = run(tmp_path, str(rtl), name="no_latch")
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert figures(proc.stdout)["bench_failures"] > 0, proc.stdout
    names, log = failed_names(tmp_path, "no_latch")
    assert "gated_edges" in names
    assert "1 gated clock edges after 0 clock edges, expected 0 (full, pd falls with clk high)" in log


def test_offset_at_ready(tmp_path):
    proc = run(tmp_path, str(RTL), "tests/cases/seq_tb_vos20.params", name="vos20")
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert figures(proc.stdout)["bench_failures"] == READIES, proc.stdout
    names, log = failed_names(tmp_path, "vos20")
    assert names == {"ready_diff"}, names
    ready = [float(x) for x in re.findall(r"^FAIL ready_diff .*: \(outp - outn\) / 2 = (-?[\d.]+) mV", log, re.M)]
    assert len(ready) == READIES
    # 20 times the 1 mV case's -0.75 mV, within the OTA's tanh and the settling residue
    assert all(-17.0 < v < -13.0 for v in ready), ready


def test_power_down_outputs(tmp_path):
    model = mutant(MODEL, tmp_path, "pd_cm", "            outp = vcm;\n            outn = vcm;\n",
                   "            outp = vcm + VCM_OFS;\n            outn = vcm + VCM_OFS;\n")
    proc = run(tmp_path, env={"MODEL_SV": str(model)}, name="pd_cm")
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert figures(proc.stdout)["bench_failures"] == POWER_DOWNS, proc.stdout
    assert failed_names(tmp_path, "pd_cm")[0] == {"pd_out"}


@pytest.mark.parametrize("case", ["model", "rtl", "params"])
def test_missing_file(tmp_path, case):
    missing = str(tmp_path / "nothing.sv")
    if case == "model":
        proc = run(tmp_path, env={"MODEL_SV": missing})
    elif case == "rtl":
        proc = run(tmp_path, missing)
    else:
        proc = run(tmp_path, str(RTL), missing)
    refused(proc)


def test_params_without_vcm_ofs(tmp_path):
    params = tmp_path / "no_vcm_ofs.params"
    params.write_text(re.sub(r"^VCM_OFS .*$", "", Path("benches/seq_tb.params").read_text(), flags=re.M))
    refused(run(tmp_path, str(RTL), str(params)))


@pytest.mark.parametrize("tool", ["iverilog", "vvp"])
def test_missing_tool(tmp_path, tool):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for util in ["sh", "cat", "grep", "mkdir", "rm", "sed", "tail", "head", "sort", "uniq",
                 "iverilog", "vvp"]:
        if util != tool:
            (bin_dir / util).symlink_to(shutil.which(util))
    refused(run(tmp_path, env={"PATH": str(bin_dir)}))


GOOD = ["RESULT failures 0", f"RESULT checks {PLANNED}", "END seq_tb"]


@pytest.mark.parametrize("lines,code", [
    (GOOD[:2], 0),                                                     # stopped before END
    (GOOD, 1),                                                         # exit 1 after END
    (["RESULT failures none", GOOD[1], GOOD[2]], 0),                   # garbled
    ([GOOD[1], GOOD[2]], 0),                                           # failures missing
    ([GOOD[0], GOOD[0], GOOD[1], GOOD[2]], 0),                         # failures twice
    ([GOOD[0], GOOD[2]], 0),                                           # checks missing
    ([GOOD[0], f"RESULT checks {PLANNED - 1}", GOOD[2]], 0),           # fewer checks
    (["RESULT failures 2", "FAIL ready at 1.000 ns: x (y)", GOOD[1], GOOD[2]], 0),  # 1 line, 2 told
    (["FAIL ready at 1.000 ns: x (y)", GOOD[0], GOOD[1], GOOD[2]], 0),  # a FAIL line, 0 told
])
def test_stand_in_vvp(tmp_path, lines, code):
    bin_dir = tmp_path / "fake"
    bin_dir.mkdir()
    vvp = bin_dir / "vvp"
    vvp.write_text("#!/bin/sh\n" + "".join(f"echo '{l}'\n" for l in lines) + f"exit {code}\n")
    vvp.chmod(0o755)
    refused(run(tmp_path, env={"PATH": f"{bin_dir}:{os.environ['PATH']}"}))


def test_stand_in_vvp_good(tmp_path):
    """The stand-in itself: a good run's lines are read as 0 failures (so the refusals above are
    the script's and not the stand-in's)."""
    bin_dir = tmp_path / "fake"
    bin_dir.mkdir()
    vvp = bin_dir / "vvp"
    vvp.write_text("#!/bin/sh\n" + "".join(f"echo '{l}'\n" for l in GOOD) + "exit 0\n")
    vvp.chmod(0o755)
    proc = run(tmp_path, env={"PATH": f"{bin_dir}:{os.environ['PATH']}"})
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert figures(proc.stdout) == {"bench_checks": PLANNED, "bench_failures": 0}
