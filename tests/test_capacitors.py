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
    assert got["f0_khz"] == pytest.approx(500.0, rel=3e-3)    # re-centred on the macro (R32): 500.9
    assert got["q"] == pytest.approx(5.0, rel=0.01)           # R22: within 1% (5.034)
    assert abs(got["gain_tone_db"]) < 0.15   # R20: the tone's gain centred (0.111; the macro reads about 0.1 dB less)
    assert max(cap.CHOSEN[k] for k in cap.NAMES[:6]) <= cap.LARGEST
    assert got["q_fast"] < 0.8


def test_search_finds_the_chosen_set():
    # the searched integers; C3's and C4's rectangles then trim f0 and Q on the macro (R32)
    found = cap.search()
    assert any(all(abs(u[k] - cap.CHOSEN[k]) < 0.01 for k in ("CA", "CB", "C1", "C5"))
               and abs(u["C3"] - cap.CHOSEN["C3"]) < 0.05 and abs(u["C4"] - cap.CHOSEN["C4"]) < 0.05 for u in found)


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
    cap.write_netlist(cap.CHOSEN, path, cap.RECTANGLES)
    got = cap.read_units(path)
    assert all(got[k] == pytest.approx(cap.CHOSEN[k], abs=1e-5) for k in cap.NAMES)
    text = path.read_text()
    assert text.count("w=14.660u l=7.140u") == 2 and text.count("w=11.900u l=8.050u") == 2
    assert text.count("xu_c3_p_") == 10 and text.count("xu_c4_n_") == 5


def test_committed_netlist_is_the_chosen_set():
    got = cap.read_units("spice/caparray.spice")
    assert all(got[k] == pytest.approx(cap.CHOSEN[k], abs=1e-5) for k in cap.NAMES)


def test_a_set_without_a_capacitor_fails():
    with pytest.raises(MeasureError):
        cap.figures({k: v for k, v in UNITS.items() if k != "C3"})


# ---- the coupled network (network_figures) ----------------------------------------------------
def test_network_without_coupling_is_the_charge_equations():
    # known answer: the seven capacitors alone step to the z-domain figures, for two sets
    for units in (cap.CHOSEN, UNITS):
        want, got = cap.figures(units), cap.network_figures(cap.nominal_network(units))
        for key in ("f0_khz", "q", "gain_db", "gain_tone_db"):
            assert got[key] == pytest.approx(want[key], rel=1e-9, abs=1e-9)


def with_c4(units, extra):
    return dict(units, C4=units["C4"] + extra)


def test_coupling_from_v1_into_g2_adds_to_c4_and_crossed_takes_away():
    base = cap.nominal_network(cap.CHOSEN)
    same = dict(base, **{}) | {("g2p", "v1p"): base[("g2p", "v1p")] + 0.2, ("g2n", "v1n"): base[("g2n", "v1n")] + 0.2}
    crossed = dict(base) | {("g2p", "v1n"): 0.2, ("g2n", "v1p"): 0.2}
    assert cap.network_figures(same)["q"] == pytest.approx(cap.figures(with_c4(cap.CHOSEN, 0.2))["q"], rel=1e-9)
    assert cap.network_figures(crossed)["q"] == pytest.approx(cap.figures(with_c4(cap.CHOSEN, -0.2))["q"], rel=1e-9)


def test_floating_plate_couples_in_series():
    # CF's free plate floats: a coupling k from it to g2 joins v1 to g2 through CF and k in series
    k, cf = 0.15, cap.CHOSEN["CF"]
    caps = cap.nominal_network(cap.CHOSEN) | {("cfpt", "g2p"): k, ("cfnt", "g2n"): k}
    want = cap.figures(with_c4(cap.CHOSEN, cf * k / (cf + k)))
    got = cap.network_figures(caps)
    assert got["q"] == pytest.approx(want["q"], rel=1e-9) and got["f0_khz"] == pytest.approx(want["f0_khz"], rel=1e-9)


def test_a_plate_coupled_to_a_fixed_net_changes_nothing():
    # the switched plates' and the outputs' capacitance to vss: no charge reaches a virtual ground
    caps = cap.nominal_network(cap.CHOSEN) | {("c3pb", "vss"): 0.5, ("c5pt", "vss"): 0.5, ("outp", "vss"): 2.0,
                                               ("v1n", "vss"): 1.0, ("g1p", "vss"): 0.3}
    want = cap.figures(cap.CHOSEN)
    assert cap.network_figures(caps)["q"] == pytest.approx(want["q"], rel=1e-9)


def test_network_rejects_a_negative_capacitance():
    with pytest.raises(MeasureError):
        cap.network_figures(cap.nominal_network(cap.CHOSEN) | {("g2p", "v1n"): -0.1})


def test_network_steps_match_the_network_transfer():
    caps = cap.nominal_network(cap.CHOSEN) | {("c5pt", "v1p"): 0.3, ("c5nt", "v1n"): 0.3, ("c3pt", "outn"): 0.2,
                                               ("c3nt", "outp"): 0.2, ("cfpt", "g2p"): 0.1, ("cfnt", "g2n"): 0.1}
    x = np.zeros(600)
    x[0] = 1.0
    h = cap.network_steps(caps, x, np.concatenate(([0.0], x[:-1])))   # held: it changes in phase 1
    transfer_of = cap.network(caps)[2]
    for f in (250e3, 500e3, 1e6):
        assert response(h, f) == pytest.approx(transfer_of(f)[1], rel=1e-6)


def test_model_capacitors_give_back_the_network():
    # a network of the model's own terms, folded and read back: the same parameters, the same figures
    params = dict(cap.CHOSEN, CVO1=0.05, CU2=-0.04, K5V1=0.3, K5VO=-0.08, K5U=0.06, K3V1=0.5, K3VO=0.07, K3U=-0.05)
    caps = cap.model_network(params) | {("cfpt", "v1p"): 30.0, ("cfnt", "v1n"): 30.0}
    got = cap.model_capacitors(caps)
    for name in cap.NAMES + cap.COUPLINGS:
        assert got[name] == pytest.approx(params[name], abs=1e-12)
    # CF's floating plate folds into C4: series CF and k
    folded = cap.model_capacitors(caps | {("cfpt", "g2p"): 0.2, ("cfnt", "g2n"): 0.2})
    assert folded["C4"] - params["C4"] == pytest.approx(30.0 * 0.2 / 30.2, rel=1e-9)
