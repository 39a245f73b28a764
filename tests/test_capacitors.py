"""Tests of the capacitor script: the z-domain charge equations against a phase-by-phase stepping,
with a held and a continuous input, the non-unit rectangle and the netlist that it writes."""
import math

import numpy as np
import pytest

from meas import MeasureError
from meas import capacitors as cap

UNITS = dict(CA=23, CB=19, C1=4, C3=8, C4=4, C5=8, CF=24)


def response(h, f):
    return np.sum(h * np.exp(-2j * math.pi * f * cap.T * np.arange(len(h))))


def test_stepping_matches_the_transfer_function():
    x = np.zeros(512)
    x[0] = 1.0
    h = cap.charge_steps(UNITS, x)
    for f in (250e3, 500e3, 1e6):
        assert response(h, f) == pytest.approx(cap.transfer(UNITS, f)[1], rel=1e-6)


def test_continuous_input_matches_stepping_a_tone():
    # a tone read at both phase ends, stepped for 2000 cycles; the last 800 cycles against the transfer
    n = np.arange(2000)
    for f in (400e3, 500e3, 625e3):
        w = 2 * math.pi * f * cap.T
        out = cap.charge_steps(UNITS, np.sin(w * n), np.sin(w * (n - 0.5)))
        want = cap.transfer(UNITS, f, continuous=True)[1]
        model = np.imag(want * np.exp(1j * w * n))
        assert np.max(np.abs(out[-800:] - model[-800:])) < 1e-6 * np.max(np.abs(model))


def test_continuous_input_lowers_the_gain_at_f0():
    # known answer for the first cut's set: -0.324 dB against the held input's 0.000 dB
    held = 20 * math.log10(abs(cap.transfer(UNITS, 500e3)[1]))
    tone = 20 * math.log10(abs(cap.transfer(UNITS, 500e3, continuous=True)[1]))
    assert held == pytest.approx(0.0, abs=0.002) and tone == pytest.approx(-0.324, abs=0.002)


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
    got = cap.figures(cap.CHOSEN)
    assert got["f0_khz"] == pytest.approx(500.0, rel=1e-3)
    assert got["q"] == pytest.approx(5.0, rel=0.01)           # R22: within 1% from the integers
    assert abs(got["gain_tone_db"]) < 0.1                       # R20: the tone's gain centred
    assert max(cap.CHOSEN[k] for k in cap.NAMES[:6]) <= cap.LARGEST
    assert got["q_fast"] < 0.8


def test_search_finds_the_chosen_set():
    found = cap.search()
    assert any(all(abs(u[k] - cap.CHOSEN[k]) < 0.01 for k in cap.NAMES[:6]) for u in found)


def test_more_damping_lowers_q_and_a_longer_loop_raises_f0():
    assert cap.figures(UNITS | {"C4": 5})["q"] < cap.figures(UNITS)["q"]
    assert cap.figures(UNITS | {"C5": 9})["f0_khz"] > cap.figures(UNITS)["f0_khz"]


def test_rectangle_keeps_the_units_ratio():
    for units in (1.0, 1.16, 1.5, 2.0):
        w, l = cap.rectangle(units)
        assert cap.mim(w, l) / cap.UNIT_F == pytest.approx(units, abs=2e-3)
        assert 2 * (w + l) / (w * l) == pytest.approx(4 / cap.UNIT_UM, rel=2e-3)
    for bad in (0.5, 2.5):
        with pytest.raises(MeasureError):
            cap.rectangle(bad)


def test_read_units(tmp_path):
    lines = [f"xu_{name.lower()}_{half}_{k} {name.lower()}_{half}_t {name.lower()}_{half}_b cap_cmim w=9.6u l=9.6u"
             for name, count in UNITS.items() for half in "pn" for k in range(count)]
    good = tmp_path / "caparray.spice"
    good.write_text("\n".join([".subckt caparray pins"] + lines + [".ends caparray"]))
    assert cap.read_units(good) == UNITS
    good.write_text("\n".join([".subckt caparray pins"] + lines[1:] + [".ends caparray"]))
    with pytest.raises(MeasureError):
        cap.read_units(good)
    with pytest.raises(MeasureError):
        cap.read_units(tmp_path / "none.spice")


def test_written_netlist_reads_back(tmp_path):
    path = tmp_path / "caparray.spice"
    cap.write_netlist(cap.CHOSEN, path, cap.RECTANGLE)
    got = cap.read_units(path)
    assert all(got[k] == pytest.approx(cap.CHOSEN[k], abs=1e-5) for k in cap.NAMES)
    assert path.read_text().count("w=15.260u l=7.010u") == 2


def test_committed_netlist_is_the_chosen_set():
    got = cap.read_units("spice/caparray.spice")
    assert all(got[k] == pytest.approx(cap.CHOSEN[k], abs=1e-5) for k in cap.NAMES)


def test_a_set_without_a_capacitor_fails():
    with pytest.raises(MeasureError):
        cap.figures({k: v for k, v in UNITS.items() if k != "C3"})
