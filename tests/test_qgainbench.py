"""Tests of the qgain bench (meas/qgainbench.py): the shares of f0 and Q against the near-ideal gain,
in both orders, and the model's Q share with a known gain, twice as large at half the gain."""
import math
import re
from pathlib import Path

import pytest

from meas import MeasureError, model, qgainbench

IDEAL = Path(__file__).parent / "cases" / "model_ideal.params"


def test_shares_known_answer_and_sign():
    assert qgainbench.shares(495.0, 4.95, 500.0, 5.0) == pytest.approx((-1.0, -1.0))
    # swapped: the measured model above the ideal one reads a positive share
    f0_pct, q_pct = qgainbench.shares(500.0, 5.0, 495.0, 4.95)
    assert f0_pct == pytest.approx(100 * (500 / 495 - 1)) and q_pct > 0
    # f0 and Q are not mixed up
    assert qgainbench.shares(500.0, 4.9, 500.0, 5.0) == pytest.approx((0.0, -2.0))


@pytest.mark.parametrize("bad", [0.0, -5.0, math.nan])
def test_shares_of_no_ringing_fail(bad):
    with pytest.raises(MeasureError):
        qgainbench.shares(bad, 5.0, 500.0, 5.0)
    with pytest.raises(MeasureError):
        qgainbench.shares(500.0, 5.0, 500.0, bad)


def params_file(tmp_path, name, **changes):
    values = dict(re.findall(r"(?m)^(\w+)\s+(\S+)", IDEAL.read_text()))
    values.update({k: str(v) for k, v in changes.items()})
    path = tmp_path / name
    path.write_text("".join(f"{k} {v}\n" for k, v in values.items()))
    return path


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("qgain"))


def q_share(vvp, tmp_path, gain):
    measured = params_file(tmp_path, f"a{gain:g}.params", A1=gain, A2=gain)
    ideal = params_file(tmp_path, "ideal.params", A1=qgainbench.IDEAL_GAIN, A2=qgainbench.IDEAL_GAIN)
    (f0_m, q_m), (f0_i, q_i) = qgainbench.model_impulses(vvp, measured, ideal, tmp_path, 1.2)
    return qgainbench.shares(f0_m, q_m, f0_i, q_i)


def test_model_q_share_of_a_known_gain(vvp, tmp_path):
    f0_1e9, q_1e9 = q_share(vvp, tmp_path, 1e9)
    assert abs(f0_1e9) < 1e-3 and abs(q_1e9) < 1e-3
    f0_2k, q_2k = q_share(vvp, tmp_path, 2000)
    f0_1k, q_1k = q_share(vvp, tmp_path, 1000)
    # a finite gain lowers Q, about as 1/A: half the gain takes twice the share
    assert -1.0 < q_2k < -0.1
    assert q_1k / q_2k == pytest.approx(2.0, rel=0.15)
    assert abs(f0_2k) < abs(q_2k)


def test_missing_parameter_fails(vvp, tmp_path):
    text = "".join(line + "\n" for line in IDEAL.read_text().splitlines() if not line.startswith("A2"))
    broken = tmp_path / "missing.params"
    broken.write_text(text)
    with pytest.raises(MeasureError):
        qgainbench.model_impulses(vvp, broken, IDEAL, tmp_path, 1.2)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert qgainbench.main(qgainbench.run, "qgain") == 1
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().err
