"""Tests of the benches' figure scripts on synthetic records with known answers.

Each record is made here, as ngspice's wrdata would write it (a time column before each vector),
in a temporary run folder; tests/cases holds none of them since they are computed. The tone's post
also reads the deck's log (tests/cases/cosim_*.txt, excerpts of real ngspice logs).
"""
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import MeasureError, capacitors, impulse, powerdown, tone, wakeup

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
T = 125e-9
UNITS = dict(CA=23, CB=19, C1=4, C3=8, C4=4, C5=8, CF=24)


def write(path, time, columns):
    path.write_text("\n".join(" ".join(f"{t:.12e} {c[k]:.12e}" for c in columns) for k, t in enumerate(time)) + "\n")


def clock_grid(periods, vdd=1.2, events=()):
    """A time grid with points around every clock edge and each event, and the clock itself."""
    base = np.arange(periods) * T
    offsets = np.array([0.0, 0.3e-9, 10e-9, 30e-9, 55e-9, 62.5e-9, 62.8e-9, 63.5e-9, 64.5e-9, 90e-9, 110e-9, 120e-9])
    time = (base[:, None] + offsets[None, :]).ravel()
    time = np.unique(np.concatenate([time] + [[event - 0.05e-9, event + 0.05e-9] for event in events]))
    phase = np.mod(time, T)
    clk = np.where((phase >= 0.3e-9) & (phase < 62.5e-9), vdd, 0.0)
    return time, clk


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return tmp_path


def held(time, samples, change_after):
    """A staircase that takes samples[n] from change_after + (n - 1) T on, so that it reads samples[n] at n T + T/2 - 2 ns."""
    index = np.clip(np.floor((time - change_after) / T).astype(int), 0, len(samples) - 1)
    return samples[index]


def free_ring(amplitude, phase, count, f0, q):
    """A free ring of the given pole pair, amplitude at n = 0, for count samples."""
    w0 = 2 * math.pi * f0
    sigma = -w0 / (2 * q)
    n = np.arange(count)
    return amplitude * np.exp(sigma * T * n) * np.cos(math.sqrt(w0 ** 2 - sigma ** 2) * T * n + phase)


def impulse_record(run_dir, offset, amp=0.8, start=16, periods=210, ring=0.0, ready_at=4):
    """Held output of the capacitor model: ready rises in period ready_at, a free ring of amplitude
    ring (the filter's own pole pair) starts at the first read after it, the pulse comes in period start."""
    time, clk = clock_grid(periods, events=[ready_at * T + 20e-9])
    x = np.zeros(periods)
    x[start] = amp
    y = capacitors.charge_steps(UNITS, x) + offset
    expected = capacitors.figures(UNITS)
    y[ready_at:] += free_ring(ring, 0.7, periods - ready_at, expected["f0_khz"] * 1e3, expected["q"])
    vout = held(time, y, 63.5e-9 - T)   # changes 1 ns after each falling edge
    phase_start = start * T + 30e-9
    vin = np.where((time >= phase_start) & (time < phase_start + T), amp, 0.0)
    ready = np.where(time >= ready_at * T + 20e-9, 1.2, 0.0)
    write(run_dir / "impulse.txt", time, [clk, vin, vout, ready])


@pytest.mark.parametrize("offset", [+3e-3, -3e-3])
def test_impulse_figures_of_the_capacitor_model(run_dir, offset):
    impulse_record(run_dir, offset)
    got = impulse.figures()
    expected = capacitors.figures(UNITS)
    assert got["f0_khz"] == pytest.approx(expected["f0_khz"], rel=5e-4)
    assert got["q"] == pytest.approx(expected["q"], rel=5e-4)
    assert got["vos_mv"] == pytest.approx(offset * 1e3, abs=0.05)
    assert got["gain_db"] == pytest.approx(expected["gain_db"], abs=0.05)
    away = [20 * math.log10(abs(capacitors.transfer(UNITS, f)[1])) for f in (250e3, 1e6)]
    assert got["rej_db"] == pytest.approx(-max(away), abs=0.1)


@pytest.mark.parametrize("offset", [+3e-3, -3e-3])
@pytest.mark.parametrize("ring", [2e-3, 0.0])
def test_impulse_ring_after_ready(run_dir, offset, ring):
    # R16: the free ring left after ready, read in the window before the pulse
    impulse_record(run_dir, offset, ring=ring)
    got = impulse.figures()
    assert got["ring_mv"] == pytest.approx(ring * 1e3, abs=0.02)
    assert got["ring_window"] == 12
    assert got["q"] == pytest.approx(capacitors.figures(UNITS)["q"], rel=5e-4)


def test_impulse_without_ready_before_the_pulse_fails(run_dir):
    impulse_record(run_dir, 0.0, ready_at=20)
    with pytest.raises(MeasureError):
        impulse.figures()


@pytest.mark.parametrize("tie", [-1e-15, 0.0, 1e-15])
def test_settling_skips_the_phase_of_the_pulses_falling_edge(tie):
    # the phase ending one period after the pulse's read holds the input's own step: never judged,
    # however rounding puts its end against that instant; the next phase is judged
    falls = np.arange(10) * T + T / 2
    rises = np.arange(10) * T + T
    read = falls[2] - 2e-9
    ends = impulse.settling_phases(falls + tie, rises + tie, read, 20 * T)
    assert ends[0] == pytest.approx(rises[3] + tie - 2e-9)
    assert np.all(ends > read + T + 1e-9)


def test_impulse_gain_follows_the_amplitude(run_dir):
    impulse_record(run_dir, 0.0, amp=0.4)
    assert impulse.figures()["gain_db"] == pytest.approx(capacitors.figures(UNITS)["gain_db"], abs=0.05)


def test_impulse_without_a_pulse_fails(run_dir):
    impulse_record(run_dir, 0.0, amp=0.0)
    with pytest.raises(MeasureError):
        impulse.figures()


def test_impulse_without_a_record_fails(run_dir):
    with pytest.raises(MeasureError):
        impulse.figures()


def tone_record(run_dir, gain, second, idda, iddd, periods=480, ring=0.0, ring_from=16):
    time, clk = clock_grid(periods)
    n = np.arange(periods)
    vin_samples = 0.2 * np.sin(2 * math.pi * 500e3 * T * n)
    vout_samples = gain * vin_samples + second * np.sin(2 * math.pi * 1e6 * T * n + 0.4)
    # the ring that the tone's start leaves at f0 from period ring_from (16: the start at 2 us; 32: the
    # kick's end at 4 us), time constant 2 Q / w0
    after = np.maximum(n - ring_from, 0) * T
    vout_samples = vout_samples + np.where(n >= ring_from, ring * np.exp(-after / 3.18e-6)
                                           * np.sin(2 * math.pi * 497.4e3 * after + 1.1), 0.0)
    vin = held(time, vin_samples, 63.5e-9 - T)
    vout = held(time, vout_samples, 63.5e-9 - T)
    ripple = np.sin(2 * math.pi * time / T)
    write(run_dir / "tone.txt", time, [clk, vin, vout, -idda * (1 + 0.3 * ripple), -iddd * np.ones_like(time)])


def test_tone_figures(run_dir):
    # known answers: a halved gain or THD term reads 6 dB off, an inverted gain +0.915 dB, a supply
    # current of the wrong sign -1.3 mA
    tone_record(run_dir, 0.9, 0.002, 1.2e-3, 0.1e-3)
    got = tone.figures()
    assert got["gain_db"] == pytest.approx(20 * math.log10(0.9), abs=1e-3)
    assert got["thd_dbc"] == pytest.approx(20 * math.log10(0.002 / 0.18), abs=0.01)
    assert got["idd_ma"] == pytest.approx(1.3, rel=2e-3)
    assert got["vout_pp_mv"] == pytest.approx(360, rel=0.01)


def test_tone_window_opens_after_the_kicked_start_ring(run_dir):
    # the kick leaves the ring 47 dB under the tone at 4 us on the transistors (benches/tone.sp): the
    # window at 26 us reads it alone under -135 dBc, and a harmonic at -114 dBc within 0.5 dB
    tone_record(run_dir, 1.0, 0.0, 1e-3, 0.0, ring=0.2 * 10 ** (-47 / 20), ring_from=32)
    assert tone.figures()["thd_dbc"] < -135
    second = 0.2 * 10 ** (-114 / 20)
    tone_record(run_dir, 1.0, second, 1e-3, 0.0, ring=0.2 * 10 ** (-47 / 20), ring_from=32)
    assert tone.figures()["thd_dbc"] == pytest.approx(-114, abs=0.5)


def test_tone_window_catches_a_plain_start(run_dir):
    # a tone started with no kick rings as large as itself: at 26 us that reads as THD far above
    # the circuit's -114 dBc (-98 dBc), so a bench that lost its kick does not read as a quiet circuit
    tone_record(run_dir, 1.0, 0.0, 1e-3, 0.0, ring=0.2)
    assert tone.figures()["thd_dbc"] > -105


def test_tone_needs_its_whole_window(run_dir):
    # the window runs from period 208 (26 us) through period 335 and its current to 336 T
    tone_record(run_dir, 1.0, 0.0, 1e-3, 0.0, periods=337)
    assert tone.figures()["gain_db"] == pytest.approx(0.0, abs=1e-6)
    tone_record(run_dir, 1.0, 0.0, 1e-3, 0.0, periods=335)
    with pytest.raises(MeasureError):
        tone.figures()


@pytest.mark.parametrize("garble", ["word", "short row", "no file", "no clock"])
def test_tone_refuses_a_garbled_record(run_dir, garble):
    tone_record(run_dir, 1.0, 0.0, 1e-3, 0.0)
    path = run_dir / "tone.txt"
    lines = path.read_text().splitlines()
    if garble == "word":
        lines[3000] = lines[3000].replace(lines[3000].split()[5], "0.1x", 1)
    elif garble == "short row":
        lines[3000] = " ".join(lines[3000].split()[:8])
    elif garble == "no clock":
        lines = [" ".join(words[:1] + ["0.0"] + words[2:]) for words in (line.split() for line in lines)]
    path.write_text("\n".join(lines) + "\n")
    if garble == "no file":
        path.unlink()
    with pytest.raises(MeasureError):
        tone.figures()


@pytest.mark.parametrize("log", [None, "cosim_unloaded.txt"])
def test_tone_post_fails_where_the_co_simulation_did_not_load(run_dir, log):
    # the post (python3 -m meas.tone) reads the deck's log first: a good record with a log that says
    # d_cosim found no .vvp (R43), or with no log, prints no figure and names the cause
    tone_record(run_dir, 0.9, 0.002, 1.2e-3, 0.1e-3)
    if log:
        (run_dir / "run.log").write_text((CASES / log).read_text())
    done = subprocess.run([sys.executable, "-m", "meas.tone"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and " = " not in done.stdout
    assert ("co-simulation did not load" if log else "run.log: no such file") in done.stderr
    # the same record with the log of a run that woke up: the figures
    (run_dir / "run.log").write_text((CASES / "cosim_loaded.txt").read_text())
    done = subprocess.run([sys.executable, "-m", "meas.tone"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert re.search(r"(?m)^gain_db = -0\.915", done.stdout)


def test_powerdown_adds_magnitudes(run_dir):
    time, clk = clock_grid(30)
    ones = np.ones_like(time)
    write(run_dir / "pd.txt", time, [clk, -1.0e-6 * ones, -0.3e-6 * ones, 0.2e-6 * ones, 0.1e-6 * ones])
    assert powerdown.figures()["ipd_ua"] == pytest.approx(1.6, rel=1e-6)
    write(run_dir / "pd.txt", time, [clk, -1.0e-6 * ones, -0.3e-6 * ones, 0.2e-6 * ones, -0.1e-6 * ones])
    assert powerdown.figures()["ipd_ua"] == pytest.approx(1.6, rel=1e-6)


def test_powerdown_prints_each_pin_into_the_macro(run_dir):
    """Known answer: sources that feed the macro read negative; viref reads positive into iref."""
    time, clk = clock_grid(30)
    ones = np.ones_like(time)
    ripple = 0.5e-6 * np.sin(2 * np.pi * time / T)   # whole periods: averages out
    write(run_dir / "pd.txt", time, [clk, -0.45e-6 * ones + ripple, -0.33e-6 * ones, 0.004e-6 * ones, 0.1e-6 * ones])
    got = powerdown.figures()
    assert got["vdda_ua"] == pytest.approx(0.45, abs=2e-3)
    assert got["vddd_ua"] == pytest.approx(0.33, rel=1e-6)
    assert got["iref_ua"] == pytest.approx(0.004, rel=1e-6)
    assert got["vcm_ua"] == pytest.approx(-0.1, rel=1e-6)   # the vcm pin sources 0.1 uA
    assert got["ipd_ua"] == pytest.approx(0.884, abs=2e-3)


def test_powerdown_needs_a_running_clock(run_dir):
    time, _ = clock_grid(30)
    ones = np.ones_like(time)
    write(run_dir / "pd.txt", time, [0 * ones, ones, ones, ones, ones])
    with pytest.raises(MeasureError):
        powerdown.figures()


@pytest.mark.parametrize("garble", ["word", "short row", "no file"])
def test_powerdown_refuses_a_garbled_record(run_dir, garble):
    time, clk = clock_grid(30)
    ones = np.ones_like(time)
    write(run_dir / "pd.txt", time, [clk, -1e-6 * ones, -1e-6 * ones, 1e-9 * ones, 1e-7 * ones])
    lines = (run_dir / "pd.txt").read_text().splitlines()
    if garble == "word":
        lines[40] = lines[40].replace(lines[40].split()[3], "nan-ish", 1)
    elif garble == "short row":
        lines[40] = " ".join(lines[40].split()[:8])
    (run_dir / "pd.txt").write_text("\n".join(lines) + "\n")
    if garble == "no file":
        (run_dir / "pd.txt").unlink()
    with pytest.raises(MeasureError):
        powerdown.figures()


def wakeup_record(run_dir, tau, pd_at=10 * T, ready_at=22 * T + 1e-9, periods=40, cm_offset=0.0):
    time, clk = clock_grid(periods, events=(pd_at, ready_at))
    pd = np.where(time < pd_at, 1.2, 0.0)
    ready = np.where(time < ready_at, 0.0, 1.2)
    cm = 0.6 + cm_offset + 0.1 * np.exp(-np.clip(time - pd_at, 0, None) / tau) * (time >= pd_at) + 0.1 * (time < pd_at)
    diff = 4e-3 * np.exp(-np.clip(time - pd_at, 0, None) / (3 * tau))
    vg = 0.3 - 0.05 * np.exp(-np.clip(time - pd_at, 0, None) / tau)
    write(run_dir / "wakeup.txt", time, [clk, pd, ready, cm + diff / 2, cm - diff / 2, vg, vg, vg + 0.01, vg + 0.01])


def test_wakeup_figures(run_dir):
    tau = 0.2e-6
    wakeup_record(run_dir, tau)
    got = wakeup.figures()
    assert got["ready_us"] == pytest.approx((12 * T + 1e-9) * 1e6, abs=1e-4)
    # the first read after the common mode enters the 10 mV band: the record's clock falls through
    # mid-supply at 58.75 ns into each period (its grid points 55 ns and 62.5 ns), so reads at 56.75 ns
    crossing = 10 * T + tau * math.log(0.1 / 0.01)
    first_read = math.ceil((crossing - 56.75e-9) / T) * T + 56.75e-9
    assert got["cm_settle_us"] == pytest.approx((first_read - 10 * T) * 1e6, abs=1e-4)
    at = 22 * T + T / 2 - 2e-9 - 10 * T
    assert got["out_cm_err_mv"] == pytest.approx(100 * math.exp(-at / tau), rel=0.02)
    assert got["vg1_cm_err_mv"] == pytest.approx(50 * math.exp(-at / tau), rel=0.02)
    assert got["vout_diff_mv"] == pytest.approx(4 * math.exp(-at / (3 * tau)), rel=0.02)


@pytest.mark.parametrize("offset", [-10.5e-3, +4e-3])
def test_wakeup_output_cm_offset_from_vcm(run_dir, offset):
    # R30: the settled output common mode against vdda / 2, with its sign
    wakeup_record(run_dir, 0.2e-6, cm_offset=offset)
    assert wakeup.figures()["out_cm_offset_mv"] == pytest.approx(offset * 1e3, abs=0.01)


def test_wakeup_reads_the_common_mode_at_the_reads_not_between(run_dir):
    # a 20 mV spike 2 ns after a rising clock edge, late in the record: settling is judged at the
    # reads, so it does not move; cm_glitch_mv shows it
    wakeup_record(run_dir, 0.2e-6)
    settled = wakeup.figures()["cm_settle_us"]
    table = np.loadtxt(run_dir / "wakeup.txt")
    spike = np.argmin(np.abs(table[:, 0] - (35 * T + 10e-9)))
    table[spike, 7] += 0.02
    table[spike, 9] += 0.02
    np.savetxt(run_dir / "wakeup.txt", table)
    got = wakeup.figures()
    assert got["cm_settle_us"] == pytest.approx(settled, abs=1e-6)
    assert got["cm_glitch_mv"] == pytest.approx(20.0, abs=0.5)


def test_wakeup_with_a_slower_settling_reads_longer(run_dir):
    wakeup_record(run_dir, 0.1e-6)
    fast = wakeup.figures()["cm_settle_us"]
    wakeup_record(run_dir, 0.3e-6)
    assert wakeup.figures()["cm_settle_us"] > 2 * fast


def test_wakeup_ignores_a_twitch_of_ready_before_pd_falls(run_dir):
    wakeup_record(run_dir, 0.2e-6)
    table = np.loadtxt(run_dir / "wakeup.txt")
    table[1, 5] = 1.2   # ready high for one point at the start
    np.savetxt(run_dir / "wakeup.txt", table)
    assert wakeup.figures()["ready_us"] == pytest.approx((12 * T + 1e-9) * 1e6, abs=1e-4)


def test_wakeup_with_ready_rising_twice_fails(run_dir):
    wakeup_record(run_dir, 0.2e-6)
    table = np.loadtxt(run_dir / "wakeup.txt")
    table[-3, 5] = 0.0  # ready drops for one point near the end
    np.savetxt(run_dir / "wakeup.txt", table)
    with pytest.raises(MeasureError):
        wakeup.figures()


def test_wakeup_without_ready_fails(run_dir):
    wakeup_record(run_dir, 0.2e-6, ready_at=1.0)
    with pytest.raises(MeasureError):
        wakeup.figures()


@pytest.mark.parametrize("deck", ["benches/stability.sp", "benches/noise.sp"])
def test_loop_benches_use_the_network_itself(deck):
    # R23: the stability and noise benches instantiate spice/integrators.spice's scnet, and hold no
    # copy of its switches, array or parasitics
    from pathlib import Path
    text = Path(deck).read_text().replace("\n+", " ")
    models = [line.split()[-1] for line in text.splitlines() if line[:1] in ("x", "X")]
    assert ".include ../spice/integrators.spice" in text
    assert models.count("scnet") == 1
    assert not {"tgate", "caparray"} & set(models)


@pytest.mark.parametrize("amp", [0.8, -0.3])
def test_impulse_held_response_finds_the_pulse_and_its_sign(run_dir, amp):
    # the pulse's read is in period 16 (the pulse starts 30 ns into the period; the clock falls
    # between 55 and 62.8 ns on this grid and the read is 2 ns before); the input is read less its baseline
    impulse_record(run_dir, 2e-3, amp=amp)
    wave = impulse.table("impulse.txt", ["clk", "vin", "vout", "ready"])
    instants, vout, start, vin = impulse.held_response(wave, 0.6)
    assert start == 16
    assert 16 * T + 53e-9 < instants[start] < 16 * T + 61e-9
    assert vin[start] == pytest.approx(amp, rel=1e-9)
    assert np.max(np.abs(np.delete(vin, start))) < 1e-12
    y = capacitors.charge_steps(UNITS, np.eye(210)[16] * amp) + 2e-3
    assert vout == pytest.approx(y, abs=1e-9)


def test_impulse_held_response_needs_its_24_us(run_dir):
    impulse_record(run_dir, 0.0, start=60, periods=220)
    wave = impulse.table("impulse.txt", ["clk", "vin", "vout", "ready"])
    with pytest.raises(MeasureError):
        impulse.held_response(wave, 0.6)


def test_tone_window_reads_before_each_falling_edge(run_dir):
    # the first rising edge at or after 26 us starts the window (period 208, its edge from 0 to 0.3 ns
    # crosses mid-supply at 0.15 ns); one read a period, 2 ns before the falling edge (55 to 62.8 ns)
    tone_record(run_dir, 1.0, 0.0, 1e-3, 0.0)
    wave = tone.table("tone.txt", ["clk", "vin", "vout", "idda", "iddd"])
    start, instants, vin, vout = tone.window(wave, 0.6)
    assert tone.WINDOW_START == 26e-6
    assert start == pytest.approx(208 * T + 0.15e-9, abs=1e-12)
    assert 208 * T + 53e-9 < instants[0] < 208 * T + 61e-9
    assert len(instants) == 128 and np.allclose(np.diff(instants), T, atol=8e-9)
    assert vin == pytest.approx(0.2 * np.sin(2 * math.pi * 500e3 * T * np.arange(208, 336)), abs=1e-9)


@pytest.mark.parametrize("offset", [+3e-3, -3e-3])
def test_impulse_ring_figures_over_12_us(run_dir, offset):
    # the model bench's shorter fit: the first 96 reads from the pulse (12 us) give the capacitor
    # model's f0 and Q, as the whole record does
    impulse_record(run_dir, offset, start=16, periods=16 + 100)
    got = impulse.ring_figures(96)
    expected = capacitors.figures(UNITS)
    assert got["f0_khz"] == pytest.approx(expected["f0_khz"], rel=5e-4)
    assert got["q"] == pytest.approx(expected["q"], rel=5e-4)
    assert got["ring_samples"] == 96
    # the whole bench's figures need their 24 us, which this record lacks
    with pytest.raises(MeasureError, match="needs 192"):
        impulse.figures()


def test_impulse_ring_figures_fit_only_their_reads(run_dir):
    # a record whose reads after the 96th are spoiled (a step of 0.5 mV) fits as the clean one within
    # its first 96 reads; over 150 reads the spoiled tail moves the fit
    impulse_record(run_dir, 0.0, start=16, periods=210)
    clean = impulse.ring_figures(96)
    data = np.loadtxt(run_dir / "impulse.txt")
    spoiled = data[:, 0] > (16 + 100) * T
    data[spoiled, 5] += 0.5e-3
    np.savetxt(run_dir / "impulse.txt", data, fmt="%.12e")
    assert impulse.ring_figures(96) == pytest.approx(clean, rel=1e-9)
    longer = impulse.ring_figures(150)
    assert abs(longer["q"] / clean["q"] - 1) > 1e-3 or abs(longer["f0_khz"] / clean["f0_khz"] - 1) > 1e-3


def test_impulse_ring_figures_need_their_reads(run_dir):
    impulse_record(run_dir, 0.0, start=16, periods=16 + 90)
    with pytest.raises(MeasureError, match="needs 96"):
        impulse.ring_figures(96)
