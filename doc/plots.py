"""Plots of the datasheet, from the run folders of the last `signoff run signoff/amaquad.toml`.

    python3 doc/plots.py [build/signoff/amaquad/spec]

writes doc/impulse_tt.png: the held output samples of the impulse bench at the typical corner
(schematic cells, extracted array) and the magnitude response that their spectrum gives, against the capacitor integers'
charge equations (meas/capacitors.py). The PNG is generated; this script is its source.
"""
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import capacitors  # noqa: E402
from meas.bench import EARLY, PERIOD, edges  # noqa: E402
from meas.ringfit import dft, tail_mean  # noqa: E402
from meas.waveform import read_wrdata  # noqa: E402


def main(spec="build/signoff/amaquad/spec"):
    wave = read_wrdata(Path(spec) / "impulse" / "tt" / "impulse.txt", ["clk", "vin", "vout", "ready"])
    falls = edges(wave["time"], wave["clk"], 0.6, rising=False) - EARLY
    vin = np.interp(falls, wave["time"], wave["vin"])
    vout = np.interp(falls, wave["time"], wave["vout"])
    start = int(np.argmax(np.abs(vin - np.median(vin[:20]))))
    response, amp = vout[start:], vin[start] - np.median(vin[:20])
    quiet = response - tail_mean(response, PERIOD, 500e3)
    freqs = np.linspace(100e3, 1.5e6, 300)
    measured = [20 * np.log10(abs(dft(quiet, PERIOD, f)) / abs(amp)) for f in freqs]
    units = capacitors.read_units("spice/caparray.spice")
    model = [20 * np.log10(abs(capacitors.transfer(units, f)[1])) for f in freqs]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), dpi=80)
    top.plot(np.arange(len(response)) * PERIOD * 1e6, response * 1e3, ".", ms=3)
    top.set(xlabel="time after the pulse (us)", ylabel="vout, differential (mV)",
            title=f"Impulse response, tt, extracted array ({amp:.2f} V one-period pulse)")
    bottom.plot(freqs / 1e3, measured, label="transistors (spectrum of the impulse response)")
    bottom.plot(freqs / 1e3, model, "--", label="capacitor charge equations")
    bottom.set(xlabel="frequency (kHz)", ylabel="gain (dB)", ylim=(-30, 3))
    bottom.grid(True, alpha=0.3)
    bottom.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig("doc/impulse_tt.png")


if __name__ == "__main__":
    main(*sys.argv[1:])
