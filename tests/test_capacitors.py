"""Tests of the capacitor script: the z-domain charge equations against a phase-by-phase stepping."""
import math

import numpy as np
import pytest

from meas import MeasureError
from meas import capacitors as cap

UNITS = dict(CA=23, CB=19, C1=4, C3=8, C4=4, C5=8, CF=24)


def test_stepping_matches_the_transfer_function():
    x = np.zeros(512)
    x[0] = 1.0
    h = cap.charge_steps(UNITS, x)
    for f in (250e3, 500e3, 1e6):
        z = np.sum(h * np.exp(-2j * math.pi * f * cap.T * np.arange(len(h))))
        assert z == pytest.approx(cap.transfer(UNITS, f)[1], rel=1e-6)


def test_ringing_of_a_known_pole_pair():
    # z = r exp(+-j theta): b1 = -2 r cos(theta), b2 = r^2
    f0, q = 500e3, 5.0
    s = complex(-2 * math.pi * f0 / (2 * q), 2 * math.pi * f0 * math.sqrt(1 - 1 / (4 * q * q)))
    z = np.exp(s * cap.T)
    got = cap.ringing(-2 * z.real, abs(z) ** 2)
    assert got[0] == pytest.approx(f0, rel=1e-9) and got[1] == pytest.approx(q, rel=1e-9)


def test_prototype_q_reads_five():
    qp = cap.prototype_q()
    assert 4.7 < qp < 5.0  # the bilinear map narrows the band, so the prototype is below 5


def test_chosen_set():
    got = cap.figures(UNITS)
    assert got["f0_khz"] == pytest.approx(499.75, abs=0.01)
    assert got["q"] == pytest.approx(5.161, abs=0.002)
    assert abs(got["gain_db"]) < 0.01
    assert got["zero"] == pytest.approx(-1.0)
    assert got["q_fast"] < 0.8


def test_more_damping_lowers_q_and_a_longer_loop_raises_f0():
    assert cap.figures(UNITS | {"C4": 5})["q"] < cap.figures(UNITS)["q"]
    assert cap.figures(UNITS | {"C5": 9})["f0_khz"] > cap.figures(UNITS)["f0_khz"]


def test_read_units(tmp_path):
    lines = [f"xu_{name.lower()}_{half}_{k} t b cap_cmim w=9.6u l=9.6u" for name, count in UNITS.items() for half in "pn" for k in range(count)]
    good = tmp_path / "caparray.spice"
    good.write_text("\n".join(lines))
    assert cap.read_units(good) == UNITS
    good.write_text("\n".join(lines[1:]))
    with pytest.raises(MeasureError):
        cap.read_units(good)
    with pytest.raises(MeasureError):
        cap.read_units(tmp_path / "none.spice")


def test_a_set_without_a_capacitor_fails():
    with pytest.raises(MeasureError):
        cap.figures({k: v for k, v in UNITS.items() if k != "C3"})
