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


# ---- the couplings and the network figures ---------------------------------------------------
PINS = [f"{n.lower()}_{h}_{p}" for n in capacitors.NAMES for h in "pn" for p in "tb"]


def coupling_log(path, pairs, to_dum=0.5, skew=0.0):
    """A log of the bench's coupling lines: pairs {(pin, pin): fF}; skew adds to one reading way."""
    lines = ["ngspice\n"]
    for a in PINS:
        total = to_dum + sum(v for (x, y), v in pairs.items() if a in (x, y))
        for b in PINS:
            v = -total if a == b else pairs.get((a, b), pairs.get((b, a), 0.0)) + (skew if a < b else 0.0)
            lines.append(f"coupling {a} {b} {v}\n")
    path.write_text("".join(lines))
    return path


def plates(units, unit_ff=140.0):
    return {(f"{n.lower()}_{h}_b", f"{n.lower()}_{h}_t"): units[n] * unit_ff for n in capacitors.NAMES for h in "pn"}


def test_pins_join_the_parent_nets():
    nets = caparray.pin_nets()
    assert nets["c1_p_t"] == "g1n" and nets["c1_p_b"] == "inp"      # C1 crossed
    assert nets["c4_n_t"] == "g2n" and nets["c4_n_b"] == "v1n"
    assert nets["cf_p_t"] == "cfpt" and nets["dum"] == "vss"


def test_network_of_plates_alone_is_the_charge_equations(tmp_path):
    got = caparray.network_figures_of(coupling_log(tmp_path / "run.log", plates(capacitors.CHOSEN)))
    want = capacitors.figures(capacitors.CHOSEN)
    assert got["q_net"] == pytest.approx(want["q"], rel=1e-9)
    assert got["f0_net_khz"] == pytest.approx(want["f0_khz"], rel=1e-9)


def test_a_coupling_between_pins_of_two_nets_counts(tmp_path):
    # CB's top (g2p) to CF's bottom (v1p): 14 fF, the same as 0.1 unit more C4 on each side
    pairs = plates(capacitors.CHOSEN) | {("cb_p_t", "cf_p_b"): 14.0, ("cb_n_t", "cf_n_b"): 14.0}
    got = caparray.network_figures_of(coupling_log(tmp_path / "run.log", pairs))
    want = capacitors.figures(dict(capacitors.CHOSEN, C4=capacitors.CHOSEN["C4"] + 0.1))
    assert got["q_net"] == pytest.approx(want["q"], rel=1e-9)


def test_couplings_that_disagree_or_are_missing_fail(tmp_path):
    with pytest.raises(MeasureError):
        caparray.read_couplings(coupling_log(tmp_path / "a.log", plates(capacitors.CHOSEN), skew=5.0))
    path = coupling_log(tmp_path / "b.log", plates(capacitors.CHOSEN))
    path.write_text("".join(l for l in path.read_text().splitlines(True) if not l.startswith("coupling c3_n_t c4_p_b")))
    with pytest.raises(MeasureError):
        caparray.read_couplings(path)
    path.write_text(path.read_text().replace("coupling ca_p_t ca_p_b", "coupling ca_p_t ca_p_b x"))
    with pytest.raises(MeasureError):
        caparray.read_couplings(path)
    with pytest.raises(MeasureError):
        caparray.read_couplings(tmp_path / "none.log")
