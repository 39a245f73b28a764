"""Tests of the caparray bench's figures (meas/caparray.py) on logs written here."""
import pytest

from meas import MeasureError, caparray, capacitors


def log(path, caps):
    path.write_text("ngspice noise\n" + "".join(f"cap_{n.lower()}_{h} = {v}\n" for (n, h), v in caps.items()) + "done\n")
    return path


def chosen(scale_p=140.0, scale_n=140.0):
    return {(n, h): capacitors.CHOSEN[n] * (scale_p if h == "p" else scale_n) for n in capacitors.NAMES for h in "pn"}


def test_ratios_give_the_capacitor_figures(tmp_path):
    # known answer: the chosen set at any unit size reads the chosen set's f0 and Q
    got = caparray.figures_of(caparray.read_caps(log(tmp_path / "run.log", chosen(139.8, 150.0))))
    want = capacitors.figures(capacitors.CHOSEN)
    for half in "pn":
        assert got[f"f0_{half}_khz"] == pytest.approx(want["f0_khz"], rel=1e-9)
        assert got[f"q_{half}"] == pytest.approx(want["q"], rel=1e-9)
        assert got[f"units_c4_{half}"] == pytest.approx(capacitors.CHOSEN["C4"], rel=1e-9)


def test_halves_are_read_apart(tmp_path):
    # C4 of the n half 10% larger: only the n half's Q falls (more damping), by about 10%
    caps = chosen()
    caps[("C4", "n")] *= 1.1
    got = caparray.figures_of(caparray.read_caps(log(tmp_path / "run.log", caps)))
    assert got["q_p"] == pytest.approx(capacitors.figures(capacitors.CHOSEN)["q"], rel=1e-9)
    assert got["q_n"] == pytest.approx(got["q_p"] / 1.1, rel=0.02)


def test_missing_or_garbled_capacitance_fails(tmp_path):
    caps = chosen()
    del caps[("C3", "n")]
    with pytest.raises(MeasureError):
        caparray.read_caps(log(tmp_path / "run.log", caps))
    caps = chosen()
    caps[("CB", "p")] = -3.0
    with pytest.raises(MeasureError):
        caparray.read_caps(log(tmp_path / "run.log", caps))
    with pytest.raises(MeasureError):
        caparray.read_caps(tmp_path / "none.log")
