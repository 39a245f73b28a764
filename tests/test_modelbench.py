"""Tests of the model bench's measurements (meas/modelbench.py): the OTA's gain, offset and tanh
limit from its DC points, the settling residue of a phase and the log readers. The runner's log
checks and deck assembly (meas/spicerun.py) are tested in tests/test_spicerun.py."""
import math

import numpy as np
import pytest

from meas import MeasureError, modelbench
from meas.bench import EARLY, PERIOD


def tanh_points(a=2000.0, limit=1.2, vos=1e-4, span=0.8, count=17):
    vout = np.linspace(-span, span, count)
    vin = vos + limit / a * np.arctanh(vout / limit)
    gain = a * (1 - (vout / limit) ** 2)
    return vout, vin, gain


def test_ota_figures_of_a_tanh():
    a, vos, vsw = modelbench.ota_figures(*tanh_points())
    assert a == pytest.approx(2000.0) and vos == pytest.approx(1e-4, rel=1e-3) and vsw == pytest.approx(1.2, rel=1e-6)
    # half the limit: the fit tells the factor of 2
    assert modelbench.ota_figures(*tanh_points(limit=0.6, span=0.5))[2] == pytest.approx(0.6, rel=1e-6)


def test_ota_offset_sign():
    assert modelbench.ota_figures(*tanh_points(vos=-3e-4))[1] == pytest.approx(-3e-4, rel=1e-3)


def test_ota_gain_that_rises_with_swing_fails():
    vout, vin, gain = tanh_points()
    with pytest.raises(MeasureError):
        modelbench.ota_figures(vout, vin, 4000 - gain)


def test_ota_points_without_zero_or_out_of_order_fail():
    vout, vin, gain = tanh_points(count=16)          # no point at zero output
    with pytest.raises(MeasureError):
        modelbench.ota_figures(vout, vin, gain)
    vout, vin, gain = tanh_points()
    with pytest.raises(MeasureError):
        modelbench.ota_figures(vout[::-1], vin, gain)


def test_read_points_sorts_and_rejects_garbled_lines():
    text = "vocm_v = 0.6\n" + "".join(f"point {x} {2 * x} {x / 1000} {2000 - x * x}\n" for x in (0.1, -0.1, 0, 0.2, -0.2, 0.3, -0.3))
    vout, vin, gain = modelbench.read_points(text)
    assert list(vout) == sorted(vout) and gain[np.argmin(np.abs(vout))] == 2000
    with pytest.raises(MeasureError):
        modelbench.read_points(text + "point 0.4 0.8 nonsense 1900\n")
    with pytest.raises(MeasureError):
        modelbench.read_points("point 0 0 0 2000\n")
    with pytest.raises(MeasureError):
        modelbench.read_points(text + "point 0.1 0.2 0.0001 1999\n")


def test_named_value():
    assert modelbench.named("a = 1\nvocm_v = 0.601\n", "vocm_v") == pytest.approx(0.601)
    for text in ("", "vocm_v = 0.6\nvocm_v = 0.6\n", "vocm_v = abc\n"):
        with pytest.raises(MeasureError):
            modelbench.named(text, "vocm_v")


def settling_record(eps, tau=5e-9, periods=8, step=0.05):
    """A clock and an output that steps by `step` at each phase start and settles exponentially
    (time constant tau, from a delay of 2 ns), so that the residue at the read instant is eps."""
    dt = 0.05e-9
    t = np.arange(0, periods * PERIOD + 1e-12, dt)
    clk = np.where((t % PERIOD) < PERIOD / 2, 1.2, 0.0)
    v = np.zeros_like(t)
    level = 0.0
    half = PERIOD / 2
    for k in range(2 * periods):
        start = k * half
        inside = (t >= start) & (t < start + half)
        target = level + step * (1 if k % 2 else -1) * (1 + 0.3 * k)
        # residue at the read instant (EARLY before the end): eps of the step
        rate = -math.log(eps) / (half - EARLY)
        tt = t[inside] - start
        v[inside] = target + (level - target) * np.exp(-rate * tt)
        level = target + (level - target) * math.exp(-rate * half)
    return t, clk, v


def test_residue_of_known_exponentials():
    for eps in (1e-3, 2e-3):
        t, clk, v = settling_record(eps)
        starts = np.arange(2, 14) * PERIOD / 2
        r = modelbench.residues(t, v, starts, starts + PERIOD / 2, 1e-3)
        assert len(r) == 12
        assert np.median(r) == pytest.approx(eps, rel=0.1)


def test_residue_of_a_flat_tail_is_zero_a_ringing_tail_is_left_out_and_outside_fails():
    t = np.linspace(0, 1e-6, 20001)
    v = np.where(t > 0.2e-6, 0.1, 0.0)                 # steps and is flat: settled within resolution
    assert list(modelbench.residues(t, v, [0.1875e-6], [0.25e-6], 1e-3)) == [0.0]
    ring = v + np.where(t > 0.2e-6, 1e-4 * np.cos(2 * np.pi * (t - 0.2e-6) / 12e-9), 0.0)
    assert len(modelbench.residues(t, ring, [0.1875e-6], [0.25e-6], 1e-3)) == 0
    with pytest.raises(MeasureError):
        modelbench.residues(t, v, [0.95e-6], [1.1e-6], 1e-3)


def test_settle_figures_need_three_phases():
    t, clk, v = settling_record(1e-3, periods=3)
    with pytest.raises(MeasureError):
        modelbench.settle_figures(t, clk, v, v, 1.2, 0.2e-6)


def test_caps_units_of_a_log(tmp_path):
    # halves 1% apart each way read as their mean; a coupling of CB's top (g2) to CF's bottom (v1),
    # 0.1 unit a side, adds 0.1 unit to C4; missing lines fail
    unit = modelbench.UNIT_F * 1e15
    sizes = {"ca": 37, "cb": 24, "c1": 7, "c3": 10, "c4": 5.16, "c5": 13, "cf": 30}
    pins = [f"{n}_{h}_{p}" for n in sizes for h in "pn" for p in "tb"]
    pairs = {(f"{n}_{h}_b", f"{n}_{h}_t"): units * unit * (1.01 if h == "p" else 0.99)
             for n, units in sizes.items() for h in "pn"}
    pairs |= {("cb_p_t", "cf_p_b"): 0.1 * unit, ("cb_n_t", "cf_n_b"): 0.1 * unit}
    lines = [f"cap_{n}_{h} = {pairs[(f'{n}_{h}_b', f'{n}_{h}_t')]}" for n in sizes for h in "pn"]
    for a in pins:
        total = 1.0 + sum(v for key, v in pairs.items() if a in key)
        lines += [f"coupling {a} {b} {-total if a == b else pairs.get((a, b), pairs.get((b, a), 0.0))}" for b in pins]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    got = modelbench.caps_units(tmp_path / "run.log")
    assert got["CA"] == pytest.approx(37) and got["C4"] == pytest.approx(5.26) and got["CVO1"] == pytest.approx(0)
    (tmp_path / "run.log").write_text("\n".join(lines[:13] + lines[14:]) + "\n")
    with pytest.raises(MeasureError):
        modelbench.caps_units(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("\n".join(lines[:14]) + "\n")
    with pytest.raises(MeasureError):
        modelbench.caps_units(tmp_path / "run.log")


@pytest.mark.parametrize("sign", [+1, -1])
def test_a_tail_that_turns_back_within_the_resolution_is_settled(sign):
    # 54 mV step; the last 12 ns move 19 uV and then -0.4 uV (the drawn OTA at ff_hot): settled;
    # a turn of 40 uV (above 1e-4 of the step) is a ring and is left out; either sign of the step
    t = np.linspace(0, 1e-6, 20001)
    read = 0.25e-6 - 2e-9
    def tail(turn):
        v = np.where(t > 0.2e-6, 0.054, 0.0)
        v = v + np.interp(t, [0.2e-6, read - 12e-9, read - 6e-9, read], [0, 0, 19e-6, 19e-6 - turn])
        return sign * v
    assert list(modelbench.residues(t, tail(0.4e-6), [0.1875e-6], [0.25e-6], 1e-3)) == [0.0]
    assert len(modelbench.residues(t, tail(40e-6), [0.1875e-6], [0.25e-6], 1e-3)) == 0



def test_the_model_benchs_impulse_records_12_us_after_the_pulse():
    # the record's end only: 3.53 us to the pulse, then 96 reads of 125 ns and some margin
    lines = {modelbench.OPTIONS: modelbench.OPTIONS, modelbench.TRAN: modelbench.TRAN}
    short = modelbench.short_record(lines)
    assert short[modelbench.OPTIONS] == modelbench.OPTIONS
    words, old = short[modelbench.TRAN].split(), modelbench.TRAN.split()
    assert words[2] == "15.6u" and old[2] == "27.6u"
    assert words[:2] == old[:2] and words[3:] == old[3:]
    assert 3.53 + modelbench.RING_SAMPLES * PERIOD * 1e6 < 15.6 < 3.53 + 12.2
    # the retry keeps its own tighter options and gets the same record
    retry = modelbench.short_record(modelbench.RETRY)
    assert retry[modelbench.OPTIONS] == modelbench.RETRY[modelbench.OPTIONS]
    assert retry[modelbench.TRAN].split()[2] == "15.6u"
    # a tran line that does not end at 27.6 us is refused, not left long
    with pytest.raises(MeasureError):
        modelbench.short_record({modelbench.TRAN: "tran 1n 30u uic"})
