"""Tests of the real-number model (model/amaquad_model.sv, in Icarus) and meas/model.py.

Known answers: with near-ideal OTAs and complete settling the model is the charge equations of
meas/capacitors.py (f0, Q, the tone's gain with a continuous input); a finite gain lowers f0 and Q;
ready follows the sequencer's RTL; a bad parameter file stops the model.
"""
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from meas import MeasureError, capacitors, model

CASES = Path(__file__).parent / "cases"
IDEAL = CASES / "model_ideal.params"



@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


def params(**changes):
    text = IDEAL.read_text()
    values = dict(re.findall(r"(?m)^(\w+)\s+(\S+)", text))
    values.update({k: str(v) for k, v in changes.items()})
    return values


def write(tmp_path, values, name="p.params"):
    path = tmp_path / name
    path.write_text("".join(f"{k} {v}\n" for k, v in values.items()))
    return path


def impulse(vvp, path, tmp_path):
    _, u, v, ready = model.run_model(vvp, path, tmp_path / "imp.txt", mode="impulse", amp=0.8)
    return model.impulse_figures(u, v), ready


def test_ideal_impulse_is_the_charge_equations(vvp, tmp_path):
    (f0, q), _ = impulse(vvp, IDEAL, tmp_path)
    want = capacitors.figures(capacitors.CHOSEN)
    assert f0 / 1e3 == pytest.approx(want["f0_khz"], rel=5e-4)
    assert q == pytest.approx(want["q"], rel=5e-4)


def test_ideal_impulse_sample_by_sample(vvp, tmp_path):
    t, u, v, _ = model.run_model(vvp, IDEAL, tmp_path / "imp.txt", mode="impulse", amp=0.8)
    # the input at the end of phase 2 of each cycle: the pulse (3530 to 3655 ns) seen 62.5 ns earlier
    ub = np.where((t * 1e9 - 62.5 >= 3530) & (t * 1e9 - 62.5 < 3655), 0.8, 0.0)
    want = capacitors.charge_steps(capacitors.CHOSEN, u, ub)
    assert np.max(np.abs(v - want)) < 1e-6 * np.max(np.abs(want))
    assert np.max(np.abs(want)) > 0.04


def test_finite_gain_lowers_f0_and_q(vvp, tmp_path):
    (f0, q), _ = impulse(vvp, IDEAL, tmp_path)
    (f0_a, q_a), _ = impulse(vvp, write(tmp_path, params(A1=300, A2=300)), tmp_path)
    (f0_b, q_b), _ = impulse(vvp, write(tmp_path, params(A1=3000, A2=3000), "b.params"), tmp_path)
    assert f0_a < f0_b < f0 and q_a < q_b < q
    # about a tenth as large a shift for ten times the gain, and of the order of Ctot / (C A)
    assert 0.002 < 1 - f0_a / f0 < 0.01 and 0.01 < 1 - q_a / q < 0.05
    assert (1 - q_b / q) == pytest.approx((1 - q_a / q) / 10, rel=0.2)


def test_one_integrator_gain_alone_moves_q(vvp, tmp_path):
    (_, q), _ = impulse(vvp, IDEAL, tmp_path)
    (_, q1), _ = impulse(vvp, write(tmp_path, params(A1=300)), tmp_path)
    (_, q2), _ = impulse(vvp, write(tmp_path, params(A2=300), "b.params"), tmp_path)
    assert q1 < q and q2 < q


def test_tone_gain_is_the_continuous_transfer(vvp, tmp_path):
    samples = 512
    f = model.coherent_frequency(500e3, samples)
    _, u, v, ready = model.run_model(vvp, IDEAL, tmp_path / "tone.txt", mode="tone", amp=0.2,
                                     freq_hz=f, samples=samples, settle_ns=60000)
    assert np.all(ready == 1)
    got = model.tone_figures(u, v, f)
    _, vo = capacitors.transfer(capacitors.CHOSEN, f, continuous=True)
    assert got["gain_db"] == pytest.approx(20 * math.log10(abs(vo)), abs=0.05)
    _, held = capacitors.transfer(capacitors.CHOSEN, f)
    assert abs(got["gain_db"] - 20 * math.log10(abs(held))) > 0.2     # not the held-input figure
    assert got["sfdr_db"] > 150                                       # limit at 1000 V: linear


def test_output_limit_makes_odd_spurs(vvp, tmp_path):
    samples = 512
    f = model.coherent_frequency(500e3, samples)
    path = write(tmp_path, params(VSW1=0.6, VSW2=0.6, A1=1000, A2=1000))
    _, u, v, _ = model.run_model(vvp, path, tmp_path / "tone.txt", mode="tone", amp=0.2,
                                 freq_hz=f, samples=samples, settle_ns=60000)
    sfdr = model.tone_figures(u, v, f)["sfdr_db"]
    assert 40 < sfdr < 150
    spectrum = np.abs(np.fft.rfft(v - v.mean()))
    k = int(round(f * model.PERIOD * samples))
    assert spectrum[3 * k] > 10 * spectrum[2 * k]                     # differential: odd order


def test_ready_follows_the_sequencer_and_the_offset_steps_at_release(vvp, tmp_path):
    path = write(tmp_path, params(VOS1=1e-3, VOS2=-2e-3, A1=1000, A2=1000, VCM_OFS=0.01))
    t, u, v, ready = model.run_model(vvp, path, tmp_path / "imp.txt", mode="impulse", amp=0.8)
    # pd falls at 0.26 us; the clock gate's latch, then e1 .. e12: ready at the 12th gated rising
    # edge after pd's fall (0.375 us) = 1.75 us, read at the falling edge 1.8125 us
    first = t[np.argmax(ready == 1)]
    assert first == pytest.approx(1.8125e-6, abs=1e-12)
    assert np.all(ready[t > first] == 1) and np.all(ready[t < first] == 0)
    before = v[t < 0.3e-6]
    assert np.all(before == 0)
    # the offsets step the output away from zero after the release (rst_int falls at 1.25 us)
    assert np.max(np.abs(v[(t > 1.3e-6) & (t < 3.5e-6)])) > 1e-4


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("A1 1e9\n", ""), "parameter A1 missing"),
    (lambda text: text + "C3 10\n", "parameter C3 given twice"),
    (lambda text: text + "C6 3\n", "unknown parameter C6"),
    (lambda text: text.replace("A2 1e9", "A2 1e9x"), "A2: not a number"),
    (lambda text: text.replace("VOS1 0", "VOS1 zero"), "VOS1: not a number"),
    (lambda text: text.replace("EPS1 0", "EPS1 0 0"), "expected `NAME VALUE`"),
    (lambda text: text.replace("EPS2 0", "EPS2 1"), "EPS1 and EPS2 must lie in [0, 1)"),
])
def test_bad_parameter_file_stops_the_model(vvp, tmp_path, edit, message):
    path = tmp_path / "bad.params"
    path.write_text(edit(IDEAL.read_text()))
    with pytest.raises(MeasureError, match=re.escape(message)):
        model.run_model(vvp, path, tmp_path / "imp.txt", mode="impulse", amp=0.8)


def test_missing_parameter_file_stops_the_model(vvp, tmp_path):
    with pytest.raises(MeasureError, match="cannot open it"):
        model.run_model(vvp, tmp_path / "none.params", tmp_path / "imp.txt", mode="impulse", amp=0.8)


def test_case_files_stop_the_model(vvp, tmp_path):
    for case, message in [("model_missing.params", "parameter VSW2 missing"),
                          ("model_repeated.params", "parameter CB given twice"),
                          ("model_unknown.params", "unknown parameter A3"),
                          ("model_garbled.params", "C4: not a number")]:
        with pytest.raises(MeasureError, match=re.escape(message)):
            model.run_model(vvp, CASES / case, tmp_path / "imp.txt", mode="impulse", amp=0.8)


@pytest.mark.parametrize("text", ["", "1 0.1 0.2 1\n2 0.1 0.2 1\n", "62.5 0.1 0.2 1\nEND\n",
                                  "".join(f"{62.5 + 125 * k} 0 0 x\n" for k in range(9)) + "END\n",
                                  "".join(f"{62.5 + 100 * k} 0 0 1\n" for k in range(9)) + "END\n"])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "rec.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model.read_samples(path)


def test_good_record_reads(tmp_path):
    path = tmp_path / "rec.txt"
    path.write_text("".join(f"{62.5 + 125 * k} 0.1 {0.01 * k} {k > 4:d}\n" for k in range(9)) + "END\n")
    t, u, v, ready = model.read_samples(path)
    assert t[1] - t[0] == pytest.approx(125e-9) and v[3] == pytest.approx(0.03) and ready[5] == 1


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.read_samples(tmp_path / "none.txt")


def test_write_params_needs_every_name(tmp_path):
    values = {name: 1.0 for name in model.NAMES}
    model.write_params(tmp_path / "ok.params", values)
    assert (tmp_path / "ok.params").read_text().count("\n") == len(model.NAMES)
    with pytest.raises(MeasureError):
        model.write_params(tmp_path / "bad.params", {k: v for k, v in values.items() if k != "CF"})
    with pytest.raises(MeasureError):
        model.write_params(tmp_path / "bad.params", values | {"A3": 1.0})
    with pytest.raises(MeasureError):
        model.write_params(tmp_path / "bad.params", values | {"A1": float("nan")})


def test_coherent_frequency():
    f = model.coherent_frequency(497.6e3, 2048)
    assert f == pytest.approx(127 / (2048 * 125e-9)) and abs(f - 497.6e3) < 4e3
    assert model.coherent_frequency(500e3, 2048) in (127 / (2048 * 125e-9), 129 / (2048 * 125e-9))
    with pytest.raises(MeasureError):
        model.coherent_frequency(5e6, 2048)


def test_committed_typical_parameters_load_and_ring(vvp, tmp_path):
    path = Path(__file__).parent.parent / "model" / "amaquad_tt.params"
    (f0, q), ready = impulse(vvp, path, tmp_path)
    assert 495e3 < f0 < 505e3 and 4.5 < q < 5.5 and ready[-1] == 1


# The array's couplings (R32): with near-ideal OTAs the model is the coupled network of
# meas/capacitors.py, stepped phase by phase, sample by sample; couplings of both signs.
COUPLED = dict(CVO1=0.05, CU2=-0.04, K5V1=0.3, K5VO=-0.08, K5U=0.06, K3V1=0.5, K3VO=0.07, K3U=-0.05)


def test_coupled_impulse_sample_by_sample(vvp, tmp_path):
    values = params(**COUPLED)
    t, u, v, _ = model.run_model(vvp, write(tmp_path, values), tmp_path / "imp.txt", mode="impulse", amp=0.8)
    ub = np.where((t * 1e9 - 62.5 >= 3530) & (t * 1e9 - 62.5 < 3655), 0.8, 0.0)
    caps = capacitors.model_network({k: float(x) for k, x in values.items()})
    want = capacitors.network_steps(caps, u, ub)
    assert np.max(np.abs(v - want)) < 1e-6 * np.max(np.abs(want))
    # and the couplings do move it: the uncoupled steps differ by far more than that
    assert np.max(np.abs(capacitors.charge_steps(capacitors.CHOSEN, u, ub) - want)) > 1e-3 * np.max(np.abs(want))


def test_impulse_figures_over_the_first_reads():
    # a held record: a pulse read at 10, then a free ring of f0 500 kHz and Q 5 for 96 reads and a
    # spoiled tail; over the first 96 reads the fit gives the pole pair, over every read it does not
    period, f0, q = 125e-9, 500e3, 5.0
    w0 = 2 * math.pi * f0
    sigma = -w0 / (2 * q)
    n = np.arange(96)
    ring = np.exp(sigma * period * n) * np.cos(math.sqrt(w0 ** 2 - sigma ** 2) * period * n + 0.3)
    u = np.zeros(10 + 200)
    u[10] = 0.8
    v = np.concatenate([np.zeros(10), ring, 0.02 * np.ones(104)])
    f, qq = model.impulse_figures(u, v, 96)
    assert f == pytest.approx(f0, rel=1e-6) and qq == pytest.approx(q, rel=1e-6)
    f, qq = model.impulse_figures(u, v)
    assert abs(qq / q - 1) > 1e-3
    with pytest.raises(MeasureError):
        model.impulse_figures(u[:80], v[:80], 96)
