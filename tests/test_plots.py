"""Tests of doc/plots.py: a missing run folder, record or post.log stops it with a message and no PNG;
a whole record gives a PNG of the datasheet's size."""
import importlib.util
import struct
from pathlib import Path

import pytest

from meas import MeasureError
from test_benches import tone_record

spec = importlib.util.spec_from_file_location("plots", Path(__file__).resolve().parent.parent / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def tone_run(root):
    """A tone run folder as signoff leaves it: the record and the post script's post.log."""
    folder = root / "spec" / "tone" / "tt"
    folder.mkdir(parents=True)
    tone_record(folder, 1.0, 0.002, 1e-3, 0.0)
    (folder / "post.log").write_text("thd_dbc = -40\n")
    return folder


def test_tone_plot_is_small_and_of_the_datasheet_size(tmp_path):
    tone_run(tmp_path)
    path = plots.tone_spectrum(tmp_path / "spec", tmp_path)
    head = path.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", head[16:24]) == (480, 400)
    assert path.stat().st_size < 60e3


@pytest.mark.parametrize("missing", ["tone.txt", "post.log", "folder"])
def test_tone_plot_stops_on_a_missing_file(tmp_path, missing):
    folder = tone_run(tmp_path)
    if missing == "folder":
        for path in folder.iterdir():
            path.unlink()
        folder.rmdir()
    else:
        (folder / missing).unlink()
    with pytest.raises(MeasureError, match="tone.txt|post.log|no run folder"):
        plots.tone_spectrum(tmp_path / "spec", tmp_path)
    assert not (tmp_path / "tone_spectrum.png").exists()


def test_plots_exit_non_zero_and_name_the_missing_run(tmp_path, capsys):
    tone_run(tmp_path)
    (tmp_path / "spec" / "tone" / "tt" / "tone.txt").unlink()
    # no impulse runs either: the first plot stops, and nothing is written
    assert plots.main(["--impulse", str(tmp_path / "spec"), "--tt", str(tmp_path / "spec"), "--out", str(tmp_path)]) == 1
    assert "impulse" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def lvlshift_run(root, monkeypatch, post="lvl_settle_us = 0.49\n"):
    """A level-shifter run folder: the synthetic record of test_lvlshift and a post.log."""
    from test_lvlshift import record
    folder = root / "spec" / "lvlshift" / "tt"
    folder.mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    record(folder)
    (folder / "post.log").write_text(post)
    return folder


def test_lvlshift_plot_is_small_and_of_the_datasheet_size(tmp_path, monkeypatch):
    lvlshift_run(tmp_path, monkeypatch)
    path = plots.lvlshift(tmp_path / "spec", tmp_path)
    head = path.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", head[16:24]) == (480, 400)
    assert path.stat().st_size < 60e3


@pytest.mark.parametrize("post", ["", "lvl_settle_us = abc\n", "idda_ua = 1\n"])
def test_lvlshift_plot_stops_without_its_figure(tmp_path, monkeypatch, post):
    lvlshift_run(tmp_path, monkeypatch, post)
    with pytest.raises(MeasureError, match="post.log"):
        plots.lvlshift(tmp_path / "spec", tmp_path)
    assert not (tmp_path / "lvlshift.png").exists()


def impulse_run(root, attempts, log=None):
    """An impulse run folder as the command bench leaves it: command.log and the record in impulse/
    (one attempt) or impulse_retry/ (two), with an empty first record beside a retried one."""
    from test_benches import impulse_record
    folder = root / "spec" / "impulse" / "tt"
    for name in ("impulse", "impulse_retry")[:attempts]:
        (folder / name).mkdir(parents=True)
    impulse_record(folder / ("impulse" if attempts == 1 else "impulse_retry"), 2e-3)
    if attempts == 2:
        (folder / "impulse" / "impulse.txt").write_text("")
    (folder / "command.log").write_text(log if log is not None else f"f0_khz = 500\ntran_attempts = {attempts}\n")
    return folder


@pytest.mark.parametrize("attempts", [1, 2])
def test_impulse_record_is_the_attempt_that_ran_through(tmp_path, attempts):
    impulse_run(tmp_path, attempts)
    wave, _ = plots.impulse_record(tmp_path / "spec", "tt")
    assert len(wave["time"]) > 1000


@pytest.mark.parametrize("log", ["f0_khz = 500\n", "tran_attempts = 3\n", "tran_attempts = 1\ntran_attempts = 1\n", None])
def test_impulse_record_without_a_clean_log_stops(tmp_path, log):
    folder = impulse_run(tmp_path, 1, log=log or "")
    if log is None:
        (folder / "command.log").unlink()
    with pytest.raises(MeasureError):
        plots.impulse_record(tmp_path / "spec", "tt")
