"""Tests of the ring fit (R1), the response spectrum and the free-ring amplitude."""
import math

import numpy as np
import pytest

from meas import MeasureError
from meas import ringfit
from meas.ringfit import dft, fit_ringing, response_gain_db, selectivity_db, tail_mean

T = 125e-9


def ringing(f0, q, offset, count=192, amplitude=0.05, phase=0.3):
    """Held samples of a damped ring at f0 with quality q about an offset."""
    w = 2 * math.pi * f0
    sigma = w / (2 * q)
    wd = w * math.sqrt(1 - 1 / (4 * q * q))
    n = np.arange(count)
    return offset + amplitude * np.exp(-sigma * n * T) * np.cos(wd * n * T + phase)


@pytest.mark.parametrize("offset", [+5e-3, -5e-3, 0.0])
def test_known_poles_with_offset(offset):
    f0, q, *_ = fit_ringing(ringing(500e3, 5.0, offset), T)
    assert f0 == pytest.approx(500e3, rel=5e-4)
    assert q == pytest.approx(5.0, rel=5e-4)


def test_fit_tells_apart_other_poles():
    f0, q, *_ = fit_ringing(ringing(480e3, 4.6, 2e-3), T)
    assert f0 == pytest.approx(480e3, rel=5e-4) and q == pytest.approx(4.6, rel=5e-4)
    f0, q, *_ = fit_ringing(ringing(250e3, 10.0, 0.0), T)
    assert f0 == pytest.approx(250e3, rel=5e-4) and q == pytest.approx(10.0, rel=5e-4)


def test_equilibrium_is_the_offset():
    *_, equilibrium = fit_ringing(ringing(500e3, 5.0, -7e-3), T)
    assert equilibrium == pytest.approx(-7e-3, abs=1e-6)


def test_tail_mean_reads_the_offset_and_its_sign():
    assert tail_mean(ringing(500e3, 5.0, 3e-3), T, 500e3) == pytest.approx(3e-3, abs=2e-5)
    assert tail_mean(ringing(500e3, 5.0, -3e-3), T, 500e3) == pytest.approx(-3e-3, abs=2e-5)


@pytest.mark.parametrize("bad", [[], [1.0] * 5, [0.0, float("nan")] * 10, np.zeros(50)])
def test_bad_input_fails(bad):
    with pytest.raises(MeasureError):
        fit_ringing(bad, T)


def test_a_decaying_exponential_is_no_ring():
    with pytest.raises(MeasureError):
        fit_ringing(0.1 * np.exp(-np.arange(100) / 10.0) + 1e-3, T)


def test_gain_of_a_known_filter():
    # y = 0.5 x[n] + 0.5 x[n-1] (a two-tap average): |H| = cos(pi f T)
    x = np.zeros(64)
    x[3] = 0.8
    y = 0.5 * x + 0.5 * np.roll(x, 1)
    for f in (250e3, 500e3, 1e6):
        assert response_gain_db(y, x, T, f) == pytest.approx(20 * math.log10(math.cos(math.pi * f * T)), abs=1e-9)
    assert response_gain_db(2 * y, x, T, 500e3) - response_gain_db(y, x, T, 500e3) == pytest.approx(6.0206, abs=1e-3)


def test_gain_needs_a_stimulus():
    with pytest.raises(MeasureError):
        response_gain_db(np.ones(8), np.zeros(8), T, 500e3)


def test_dft_of_a_sample_at_one():
    x = np.zeros(16)
    x[1] = 1.0
    assert dft(x, T, 1e6) == pytest.approx(np.exp(-2j * math.pi * 1e6 * T))


def test_selectivity_picks_the_lesser_attenuation_in_either_order():
    assert selectivity_db(0.0, [-18.0, -16.5]) == pytest.approx(16.5)
    assert selectivity_db(0.0, [-16.5, -18.0]) == pytest.approx(16.5)
    with pytest.raises(MeasureError):
        selectivity_db(0.0, [])


@pytest.mark.parametrize("offset", [+5e-3, -5e-3])
def test_ring_at_a_known_pole_pair(offset):
    # R16: amplitude at the first sample of a short ring with a known pole pair, offset of each sign
    f0, q, period = 500e3, 5.0, 125e-9
    w0 = 2 * np.pi * f0
    sigma = -w0 / (2 * q)
    n = np.arange(14)
    y = offset + 3e-3 * np.exp(sigma * period * n) * np.cos(np.sqrt(w0 ** 2 - sigma ** 2) * period * n - 1.1)
    amplitude, equilibrium = ringfit.ring_at(y, period, f0, q)
    assert amplitude == pytest.approx(3e-3, rel=1e-6) and equilibrium == pytest.approx(offset, rel=1e-6)
    assert ringfit.ring_at(2 * (y - offset), period, f0, q)[0] == pytest.approx(6e-3, rel=1e-6)


def test_ring_at_refuses_short_or_garbled_input():
    with pytest.raises(MeasureError):
        ringfit.ring_at([0.0] * 5, 125e-9, 500e3, 5.0)
    with pytest.raises(MeasureError):
        ringfit.ring_at([0.0] * 6 + [float("nan")], 125e-9, 500e3, 5.0)
    with pytest.raises(MeasureError):
        ringfit.ring_at([0.0] * 8, 125e-9, 500e3, 0.3)
