"""The datasheet's curves, from the run folders of the whole-macro benches.

    python3 doc/plots.py --impulse SPEC --tt SPEC [--out doc]

SPEC is a run's spec folder: build/signoff/amaquad/spec after `signoff run signoff/amaquad.toml`, or
OUT/spec after `signoff sim signoff/amaquad.toml BENCH ... --out OUT` (`make plots` picks them). Each
run is read from SPEC/BENCH/POINT/, where signoff leaves the deck's record and the post script's
post.log (written only when the deck ran without a fault). The PNGs are generated, and this script
is their source:
  response_corners.png  magnitude response from the impulse at tt, ss_cold and ff_hot (the DFT of the
                        offset-free held response), against the capacitor integers' charge equations
                        (meas/capacitors.py, continuous input)
  impulse_tt.png        the impulse response at tt: held samples and their magnitude response
  tone_spectrum.png     the tone bench's held output at tt, one sample a period over the coherent
                        window of meas/tone.py, harmonics 2 to 7 marked, with its THD
  wakeup.png            the wake-up at tt (pd 0 ns after a clock edge, nodes drifted to 0): pd, ready,
                        the output common mode and the differential output
  lvlshift.png          the level-shifter bench at tt: vdda ramping up with vddd at 0 V, and the five
                        shifted lines going to their power-down states, with lvl_settle from post.log
Every curve is from the schematic cells with the extracted capacitor array and OTAs; each title says the
bench, corner and the time of its record. A missing run folder, record or post.log stops the script
(exit 1) before the plot is drawn.
"""
import argparse
import datetime
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import MeasureError, capacitors, impulse, lvlshift as shifters, tone  # noqa: E402
from meas.bench import EARLY, PERIOD, edges  # noqa: E402
from meas.ringfit import response_gain_db, tail_mean  # noqa: E402
from meas.spectrum import amplitudes, thd_dbc  # noqa: E402
from meas.waveform import read_wrdata  # noqa: E402

F0 = 500e3
CORNERS = ("tt", "ss_cold", "ff_hot")
FREQS = np.linspace(100e3, 1.5e6, 281)
SOURCE = "schematic cells, extracted array and OTAs"
SIZE = (6, 5)       # inches at 80 dpi: 480 x 400 px
DPI = 80
IMPULSE_COLUMNS = ["clk", "vin", "vout", "ready"]


def record(spec, bench, point, name, columns):
    """(columns of the record, its time in UTC) of one run; a missing folder, record or post.log stops."""
    folder = Path(spec) / bench / point
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no run folder of bench {bench} at {point}")
    if not (folder / "post.log").is_file():
        raise MeasureError(f"{folder}: no post.log, so the run did not end cleanly (see its run.log)")
    return read_wrdata(folder / name, columns), written(folder / name)


def written(path):
    """The time a record was written, in UTC, for a plot's title."""
    stamp = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def impulse_record(spec, corner):
    """(columns, time in UTC) of the impulse at a corner. The impulse bench is a command
    (meas/impulsebench.py): its command.log prints tran_attempts, and the record is in its impulse/
    folder, or in impulse_retry/ where the first transient stopped; a missing or unread log stops."""
    folder = Path(spec) / "impulse" / corner
    log = folder / "command.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no log of the impulse bench at {corner}")
    found = re.findall(r"(?m)^tran_attempts = (\d+)$", log.read_text(errors="replace"))
    if len(found) != 1 or found[0] not in ("1", "2"):
        raise MeasureError(f"{log}: no tran_attempts line of 1 or 2, so the run did not end cleanly")
    name = "impulse" if found[0] == "1" else "impulse_retry"
    path = folder / name / "impulse.txt"
    return read_wrdata(path, IMPULSE_COLUMNS), written(path)


def mid_level(clock):
    """Half-way between the clock's rails, as the benches' scripts read it at the corner's vddd."""
    return (float(np.max(clock)) + float(np.min(clock))) / 2


def impulse_response(spec, corner):
    """(held response from the pulse's read on, its gain in dB at FREQS, pulse amplitude, time) at a corner."""
    wave, when = impulse_record(spec, corner)
    _, vout, start, vin = impulse.held_response(wave, mid_level(wave["clk"]))
    response, stimulus = vout[start:], vin[start:]
    quiet = response - tail_mean(response, PERIOD, F0)
    gain = np.array([response_gain_db(quiet, stimulus, PERIOD, f) for f in FREQS])
    return response, gain, stimulus[0], when


def equations_db():
    """The capacitor integers' charge equations, continuous input, at FREQS (dB)."""
    units = capacitors.read_units("spice/caparray.spice")
    return np.array([20 * np.log10(abs(capacitors.transfer(units, f, continuous=True)[1])) for f in FREQS])


def save(fig, out, name):
    fig.tight_layout()
    path = Path(out) / name
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    return path


def response_corners(spec, out="doc"):
    curves = [(corner, *impulse_response(spec, corner)) for corner in CORNERS]
    model = equations_db()
    fig, (whole, near) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, gridspec_kw={"height_ratios": [3, 2]})
    for ax in (whole, near):
        for corner, _, gain, _, when in curves:
            ax.plot(FREQS / 1e3, gain, label=f"{corner} (run {when})")
        ax.plot(FREQS / 1e3, model, "k--", lw=1, label="capacitor charge equations")
        ax.grid(True, alpha=0.3)
    whole.set(ylabel="gain (dB)", ylim=(-30, 3))
    whole.set_title(f"Magnitude response, impulse bench, {SOURCE}", fontsize=10)
    whole.legend(fontsize=7, loc="lower center")
    near.set(xlabel="frequency (kHz)", ylabel="gain (dB)", xlim=(400, 600), ylim=(-4, 1))
    return save(fig, out, "response_corners.png")


def impulse_tt(spec, out="doc"):
    response, gain, amp, when = impulse_response(spec, "tt")
    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI)
    top.plot(np.arange(len(response)) * PERIOD * 1e6, response * 1e3, ".", ms=3)
    top.set(xlabel="time after the pulse's read (us)", ylabel="vout, differential (mV)")
    top.set_title(f"Impulse bench, tt, {SOURCE}\nrun {when}, {amp * 1e3:.0f} mV one-period pulse", fontsize=10)
    bottom.plot(FREQS / 1e3, gain, label="spectrum of the impulse response")
    bottom.plot(FREQS / 1e3, equations_db(), "k--", lw=1, label="capacitor charge equations")
    bottom.set(xlabel="frequency (kHz)", ylabel="gain (dB)", ylim=(-30, 3))
    bottom.grid(True, alpha=0.3)
    bottom.legend(fontsize=8)
    return save(fig, out, "impulse_tt.png")


def tone_spectrum(spec, out="doc"):
    wave, when = record(spec, "tone", "tt", "tone.txt", ["clk", "vin", "vout", "idda", "iddd"])
    _, _, _, vout = tone.window(wave, mid_level(wave["clk"]))
    thd = thd_dbc(vout, PERIOD, F0)
    spectrum = amplitudes(vout)
    fundamental = int(round(len(vout) * PERIOD * F0))
    dbc = 20 * np.log10(np.maximum(spectrum, 1e-12) / spectrum[fundamental])
    freqs = np.arange(len(spectrum)) / (len(vout) * PERIOD)
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    ax.vlines(freqs / 1e6, -160, dbc, lw=1)
    ax.plot(freqs / 1e6, dbc, ".", ms=3)
    for k in range(2, 8):
        ax.plot(freqs[k * fundamental] / 1e6, dbc[k * fundamental], "rv", ms=6)
        ax.annotate(str(k), (freqs[k * fundamental] / 1e6, dbc[k * fundamental]), textcoords="offset points",
                    xytext=(0, 6), ha="center", fontsize=8, color="r")
    ax.set(xlabel="frequency (MHz)", ylabel="held output (dBc)", ylim=(-160, 10))
    ax.set_title(f"Tone bench, tt, {SOURCE}, run {when}\n{len(vout)} held samples (one a period), "
                 f"{2 * spectrum[fundamental] * 1e3:.0f} mVpp at f0\nTHD {thd:.1f} dBc (harmonics 2 to 7, red)", fontsize=9)
    ax.grid(True, alpha=0.3)
    return save(fig, out, "tone_spectrum.png")


def wakeup(spec, out="doc"):
    wave, when = record(spec, "wakeup", "tt_pd_skew_ns_0", "wakeup.txt",
                        ["clk", "pd", "ready", "outp", "outn", "g1p", "g1n", "g2p", "g2n"])
    time, level = wave["time"], mid_level(wave["clk"])
    pd_fall = edges(time, wave["pd"], level, rising=False)
    if len(pd_fall) != 1:
        raise MeasureError(f"pd falls {len(pd_fall)} times in the wake-up record, not once")
    ready = edges(time, wave["ready"], level, rising=True)
    ready = ready[ready > pd_fall[0]]
    if not len(ready):
        raise MeasureError("ready does not rise after pd falls in the wake-up record")
    us = (time - pd_fall[0]) * 1e6
    reads = edges(time, wave["clk"], level, rising=False) - EARLY
    cm = (wave["outp"] + wave["outn"]) / 2
    final = float(np.mean(np.interp(reads[-4:], time, cm)))   # as meas/wakeup.py: the last 4 reads
    fig, (logic, common, diff) = plt.subplots(3, 1, figsize=SIZE, dpi=DPI, sharex=True,
                                              gridspec_kw={"height_ratios": [1, 2, 1.3]})
    logic.plot(us, wave["pd"], label="pd")
    logic.plot(us, wave["ready"], label="ready")
    logic.set(ylabel="V")
    logic.set_title(f"Wake-up bench, tt, pd 0 ns after a clock edge, {SOURCE}\n"
                    f"run {when}; ready {(ready[0] - pd_fall[0]) * 1e6:.2f} us after pd falls", fontsize=9)
    logic.legend(fontsize=7, loc="center right")
    common.plot(us, cm * 1e3, lw=0.6, label="output common mode")
    common.plot((reads - pd_fall[0]) * 1e6, np.interp(reads, time, cm) * 1e3, ".", ms=2, label="reads")
    common.axhspan((final - 0.01) * 1e3, (final + 0.01) * 1e3, color="g", alpha=0.15, label="final +- 10 mV")
    common.set(ylabel="output CM (mV)", ylim=((final - 0.06) * 1e3, (final + 0.06) * 1e3))
    common.legend(fontsize=7, loc="lower right")
    diff.plot(us, (wave["outp"] - wave["outn"]) * 1e6, lw=0.6)
    diff.set(xlabel="time after pd falls (us)", ylabel="vout diff (uV)")
    for ax in (logic, common, diff):
        ax.axvline((ready[0] - pd_fall[0]) * 1e6, color="k", lw=0.6, ls=":")
        ax.grid(True, alpha=0.3)
    return save(fig, out, "wakeup.png")


def posted(spec, bench, point, name):
    """A figure that the post script printed in post.log (`name = value`); a missing one stops."""
    for line in (Path(spec) / bench / point / "post.log").read_text().splitlines():
        key, _, value = line.partition("=")
        if key.strip() == name:
            try:
                return float(value)
            except ValueError:
                raise MeasureError(f"{Path(spec) / bench / point}/post.log: {line!r} is no number") from None
    raise MeasureError(f"{Path(spec) / bench / point}/post.log: no {name}")


def lvlshift(spec, out="doc"):
    wave, when = record(spec, "lvlshift", "tt", "lvlshift.txt", ["vdda", *shifters.LINES, "idda"])
    settle = posted(spec, "lvlshift", "tt", "lvl_settle_us")
    ns = wave["time"] * 1e9
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    ax.plot(ns, wave["vdda"], "k--", lw=1, label="vdda")
    for name, rail in shifters.LINES.items():
        ax.plot(ns, wave[name], lw=1, label=f"{name} (power-down {'high' if rail else 'low'})")
    ax.axvline(settle * 1e3, color="k", lw=0.6, ls=":")
    ax.set(xlabel="time from the start of vdda's ramp (ns)", ylabel="V", xlim=(0, 300))
    ax.set_title(f"Level-shifter bench, tt, vddd at 0 V, {SOURCE}\nrun {when}; "
                 f"lvl_settle {settle * 1e3:.0f} ns (dotted)", fontsize=9)
    ax.legend(fontsize=7, loc="center right")
    ax.grid(True, alpha=0.3)
    return save(fig, out, "lvlshift.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--impulse", required=True, help="spec folder with impulse/{tt,ss_cold,ff_hot}")
    parser.add_argument("--tt", required=True, help="spec folder with tone/tt, wakeup/tt_pd_skew_ns_0 and lvlshift/tt")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    try:
        for plot, spec in ((response_corners, args.impulse), (impulse_tt, args.impulse),
                           (tone_spectrum, args.tt), (wakeup, args.tt), (lvlshift, args.tt)):
            print(f"{plot(spec, args.out)}: from {spec}")
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
