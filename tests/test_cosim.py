"""The sequencer's co-simulation run from a checkout whose path holds capitals (design review,
Review of the drawn OTA, R43): ngspice lowercases a .model line, d_cosim's sim_args included, so an
absolute .vvp path with capitals names no file, and d_cosim only warns and runs on with no sequencer.

Each test copies what benches/seq_cosim.sp needs (the deck, the co-simulation view and its .vvp from
`make seq`, which `make unit` makes first) into tmp/CapsA/Amaquad, takes that folder as the project's
root, and runs the deck as the command benches run theirs (meas/spicerun.py ngspice), in run folders
under tmp/CapsA/Runs, with the typical corner's models (tests/cases/cosim_header.spice). About a
second of ngspice each. The plain decks' check (meas/cosim.py, their post scripts) reads these runs'
logs. A missing kit, ngspice or build/seq fails the tests; none is skipped.
"""
import re
import shutil
from pathlib import Path

import pytest

from meas import MeasureError, cosim, spicerun

PROJECT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
NEEDED = ["benches/seq_cosim.sp", "build/seq/amaquad_seq_cosim.spice", "build/seq/amaquad_seq_cosim.vvp"]


@pytest.fixture
def checkout(tmp_path, monkeypatch):
    """A copy of the deck, the view and the .vvp under a path with capitals, taken as the root."""
    root = tmp_path / "CapsA" / "Amaquad"
    for name in NEEDED:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(PROJECT / name, root / name)
    assert "$ROOT/build/seq/amaquad_seq_cosim.vvp" in (root / NEEDED[1]).read_text()
    monkeypatch.setattr(spicerun, "ROOT", root)
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "cosim_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "cosim_cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "CapsA" / "Runs"))
    return root


def figure(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
    assert len(found) == 1, f"{name}: {len(found)} values in the log"
    return float(found[0])


def test_the_sequencer_runs_from_a_path_with_capitals(checkout):
    assert checkout != Path(str(checkout).lower())
    folder, text = spicerun.ngspice("benches/seq_cosim.sp", "seq_cosim")
    # the sequencer ran: N_WAKE = 6 and N_SETTLE = 4 clock periods, ready 1.48 us after pd falls, as
    # the seq bench's transistor view reads (benches/seq.sp)
    assert figure(text, "wake_cycles") == pytest.approx(6, abs=0.01)
    assert figure(text, "settle_cycles") == pytest.approx(4, abs=0.01)
    assert figure(text, "ready_us") == pytest.approx(1.48, abs=0.01)
    assert figure(text, "end_state_err_mv") < 1
    # the plain decks' check passes the same log
    assert spicerun.with_dir(folder, cosim.check) is None


def test_an_absolute_path_with_capitals_fails_naming_the_cause(checkout, monkeypatch):
    # the runner as it was: $ROOT filled in with the absolute root, which ngspice lowercases
    monkeypatch.setattr(spicerun, "fill_root", lambda text, folder: text.replace("$ROOT", str(spicerun.ROOT)))
    with pytest.raises(MeasureError) as error:
        spicerun.ngspice("benches/seq_cosim.sp", "seq_cosim")
    said = str(error.value)
    assert "the sequencer's co-simulation did not load" in said
    assert str(checkout).lower() + "/build/seq/amaquad_seq_cosim.vvp: Unable to open input file" in said
    # the plain decks' check reads the same log and fails with the same cause
    with pytest.raises(MeasureError, match="co-simulation did not load"):
        spicerun.with_dir(Path(spicerun.env("SIGNOFF_DIR")) / "seq_cosim", cosim.check)


def test_a_missing_vvp_fails_naming_it(checkout):
    (checkout / "build/seq/amaquad_seq_cosim.vvp").unlink()
    with pytest.raises(MeasureError, match=r"amaquad_seq_cosim\.vvp: no such file .*make seq"):
        spicerun.ngspice("benches/seq_cosim.sp", "seq_cosim")


def test_an_unloadable_vvp_fails_naming_the_cause(checkout):
    (checkout / "build/seq/amaquad_seq_cosim.vvp").write_text("not a compiled design\n")
    with pytest.raises(MeasureError) as error:
        spicerun.ngspice("benches/seq_cosim.sp", "seq_cosim")
    said = str(error.value)
    assert "the sequencer's co-simulation did not load" in said
    assert "mismatched XSPICE/co-simulator input counts: 2/0" in said
    with pytest.raises(MeasureError, match="co-simulation did not load"):
        spicerun.with_dir(Path(spicerun.env("SIGNOFF_DIR")) / "seq_cosim", cosim.check)


def test_the_plain_decks_check_needs_the_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="no such file"):
        cosim.check()
    # a post's figures are not read where the check fails
    (tmp_path / "run.log").write_text((CASES / "cosim_unloaded.txt").read_text())
    read = []
    with pytest.raises(MeasureError):
        cosim.checked(lambda: read.append(1) or {})()
    assert read == []
    (tmp_path / "run.log").write_text((CASES / "cosim_loaded.txt").read_text())
    assert cosim.checked(lambda: {"x": 1.0})() == {"x": 1.0}
