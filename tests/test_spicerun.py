"""Tests of the command benches' ngspice runner (meas/spicerun.py): the log checks, the deck
assembly, the line edits, the run folder's restore and the figures' printing."""
import os
from pathlib import Path

import pytest

from meas import MeasureError, spicerun
from meas.spicerun import edited


@pytest.mark.parametrize("text", ["Error: unknown subckt: ota\n", "doAnalyses: TRAN:  Timestep too small\n",
                                  "Unknown model type psp103va - ignored\n"])
def test_check_log_fails_on_errors(text):
    with pytest.raises(MeasureError):
        spicerun.check_log("ok\n" + text, "test")
    with pytest.raises(MeasureError):
        spicerun.check_log("ok\n", "test", returncode=1)
    spicerun.check_log("Note: Simulation executed from .control section\n", "test")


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


def test_assemble_without_the_header_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError):
        spicerun.assemble("benches/impulse.sp", tmp_path)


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
