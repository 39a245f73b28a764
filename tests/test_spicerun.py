"""Tests of the command benches' ngspice runner (meas/spicerun.py): the log checks, the deck
assembly with its $ROOT and lower-case .vvp copy, and the line edits. tests/test_cosim.py runs the
co-simulation itself.

tests/cases/cosim_*.txt are excerpts of ngspice 45 logs of benches/seq_cosim.sp (2026-12-25):
cosim_loaded.txt a run that woke up (ready_us 1.48); cosim_unloaded.txt the run from a checkout under
/tmp/CapsA whose .vvp path ngspice lowercased (R43); cosim_garbled.txt a run whose .vvp held text."""
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from meas import MeasureError, spicerun
from meas.spicerun import edited

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("text", ["Error: unknown subckt: ota\n", "doAnalyses: TRAN:  Timestep too small\n",
                                  "Unknown model type psp103va - ignored\n"])
def test_check_log_fails_on_errors(text):
    with pytest.raises(MeasureError):
        spicerun.check_log("ok\n" + text, "test")
    with pytest.raises(MeasureError):
        spicerun.check_log("ok\n", "test", returncode=1)
    spicerun.check_log("Note: Simulation executed from .control section\n", "test")


def test_check_log_passes_a_loaded_co_simulation():
    spicerun.check_log((CASES / "cosim_loaded.txt").read_text(), "test")


@pytest.mark.parametrize("case, said", [("cosim_unloaded.txt", "/tmp/capsa/amaquad/build/seq/amaquad_seq_cosim.vvp: "
                                                                "Unable to open input file"),
                                        ("cosim_garbled.txt", "./amaquad_seq_cosim.vvp:2: syntax error")])
def test_check_log_names_a_co_simulation_that_did_not_load(case, said):
    # ngspice exits 0 and prints no error line: only d_cosim's warning tells, and the message names it
    with pytest.raises(MeasureError) as error:
        spicerun.check_log((CASES / case).read_text(), "test")
    assert "the sequencer's co-simulation did not load" in str(error.value)
    assert said in str(error.value) and "mismatched XSPICE/co-simulator input counts: 2/0" in str(error.value)


@pytest.mark.parametrize("line", ["Instance: a.xdut.aseq   Message: Warning: mismatched XSPICE/co-simulator "
                                  "output counts: 5/0.",
                                  "/Some/Path/x.vvp: Unable to open input file."])
def test_either_co_simulation_line_alone_fails(line):
    with pytest.raises(MeasureError, match="co-simulation did not load"):
        spicerun.check_cosim("ok\n" + line + "\nready_us = 1.48\n", "test")


def test_assemble_makes_includes_absolute(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    run = spicerun.assemble("benches/impulse.sp", tmp_path)
    text = run.read_text().splitlines()
    assert text[1:3] == [".include /h.spice", ".include /n.spice"]
    includes = [line.split()[1] for line in text if line.startswith(".include")]
    assert all(path.startswith("/") for path in includes)
    cosim = [p for p in includes if p.endswith("amaquad_seq_cosim.spice")]
    assert cosim and "$ROOT" not in open(cosim[0]).read()
    # the .vvp: a lower-case copy in the run folder, named relative to it (ngspice's working folder)
    assert 'sim_args=["./amaquad_seq_cosim.vvp"]' in open(cosim[0]).read()
    assert (tmp_path / "amaquad_seq_cosim.vvp").read_bytes() == \
        (spicerun.ROOT / "build/seq/amaquad_seq_cosim.vvp").read_bytes()


def test_assemble_without_the_header_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError):
        spicerun.assemble("benches/impulse.sp", tmp_path)


def test_fill_root_copies_a_model_lines_file_under_a_lower_case_name(tmp_path, monkeypatch):
    root = tmp_path / "CapsA" / "Amaquad"
    (root / "Build").mkdir(parents=True)
    (root / "Build" / "Seq.VVP").write_bytes(b"#! vvp\n")
    (root / "Data.txt").write_text("1 2\n")
    monkeypatch.setattr(spicerun, "ROOT", root)
    run = tmp_path / "Runs"
    run.mkdir()
    text = ('.model x d_cosim(simulation="ivlng" sim_args=["$ROOT/Build/Seq.VVP"] delay=10p)\n'
            '  .MODEL y d_cosim(sim_args=["$ROOT/Build/Seq.VVP"])\n'
            ".include $ROOT/Data.txt\n")
    got = spicerun.fill_root(text, run).split("\n")
    assert got[0] == '.model x d_cosim(simulation="ivlng" sim_args=["./seq.vvp"] delay=10p)'
    assert got[1] == '  .MODEL y d_cosim(sim_args=["./seq.vvp"])'
    # elsewhere ngspice keeps the case: the project's root, as it is
    assert got[2] == f".include {root}/Data.txt"
    assert (run / "seq.vvp").read_bytes() == b"#! vvp\n"


def test_fill_root_of_a_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "ROOT", tmp_path)
    with pytest.raises(MeasureError, match="no such file"):
        spicerun.fill_root('.model x d_cosim(sim_args=["$ROOT/build/seq/none.vvp"])', tmp_path)


def test_fill_root_refuses_two_files_of_one_lower_case_name(tmp_path, monkeypatch):
    for name, body in (("A.vvp", b"one"), ("a.vvp", b"two")):
        (tmp_path / name).write_bytes(body)
    monkeypatch.setattr(spicerun, "ROOT", tmp_path)
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(MeasureError, match="another file"):
        spicerun.fill_root('.model x d_cosim(sim_args=["$ROOT/A.vvp"])\n.model y d_cosim(sim_args=["$ROOT/a.vvp"])', run)


def test_edited_replaces_whole_lines_once():
    text = "a\n.option x=1\nb"
    assert edited(text, [(".option x=1", ".option x=2")]) == "a\n.option x=2\nb"
    with pytest.raises(MeasureError):
        edited(text, [(".option x=3", ".option x=2")])
    with pytest.raises(MeasureError):
        edited(text + "\n.option x=1", [(".option x=1", ".option x=2")])
    with pytest.raises(MeasureError):
        edited(text, [(".option", ".option x=2")])


def test_with_dir_restores_the_run_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", "/runs/x")
    assert spicerun.with_dir(tmp_path, lambda: Path(os.environ["SIGNOFF_DIR"])) == tmp_path
    assert os.environ["SIGNOFF_DIR"] == "/runs/x"
    monkeypatch.delenv("SIGNOFF_DIR")
    spicerun.with_dir(tmp_path, lambda: None)
    assert "SIGNOFF_DIR" not in os.environ


def test_main_prints_figures_or_fails(capsys):
    assert spicerun.main(lambda: {"a": 1.5}, "x") == 0
    assert "a = 1.5" in capsys.readouterr().out
    def broken():
        raise MeasureError("no ring")
    assert spicerun.main(broken, "x") == 1
    assert "x: error: no ring" in capsys.readouterr().err
    assert spicerun.main(lambda: {"a": float("nan")}, "x") == 1


def watched(tmp_path, code):
    """(log, return code) of a stand-in for ngspice (Python running code) under spicerun.watch."""
    log = tmp_path / "run.log"
    with open(log, "w") as out:
        process = subprocess.Popen([sys.executable, "-c", code], stdout=out, stderr=subprocess.STDOUT)
        return log, spicerun.watch(process, log, every=0.1)


def test_watch_ends_a_run_whose_co_simulation_did_not_load(tmp_path):
    # a stand-in for the hung ngspice: it writes d_cosim's failure, then sleeps far past the test
    start = time.time()
    log, returncode = watched(tmp_path, "import time; print('Unable to open input file', flush=True); "
                                        "time.sleep(600)")
    assert time.time() - start < 30
    assert returncode != 0
    with pytest.raises(MeasureError, match="co-simulation did not load"):
        spicerun.check_log(log.read_text(), "stand-in")


def test_watch_leaves_a_run_that_loaded_to_its_end(tmp_path):
    log, returncode = watched(tmp_path, "import time; print('vvp loaded', flush=True); time.sleep(1.0); "
                                        "print('done', flush=True)")
    assert returncode == 0
    assert log.read_text().split() == ["vvp", "loaded", "done"]
