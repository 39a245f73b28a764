"""The model bench: the real-number model's parameters from block simulations at the corner, one
transistor impulse at the same corner, and the model's impulse and long tone (row model_f0 and the
stretch row sfdr). A command bench (signoff/amaquad.toml, bench model): signoff runs it once per
corner from the project's root with SIGNOFF_HEADER (the corner's models and options), SIGNOFF_NETLIST
(the listed cells, the array as extracted), SIGNOFF_DIR (its run folder) and SIGNOFF_VDD/VDDD set.

Steps, each in its own folder under SIGNOFF_DIR, each deck being the file under benches/ with the
header, the cells and the kit's stdcell netlist put in front of it (the runner, meas/spicerun.py):
  caps     benches/caparray.sp: every pin's coupling to every other (meas/caparray.py), joined as the
           parent joins them: the model's capacitors and couplings (R32), in units of the nominal
           140 fF cap_cmim unit, the mean of the two halves
  ota      benches/model_ota.sp: A (gain at zero output), VOS (input offset), VSW (the tanh limit
           fitted to the gain against the output), VCM_OFS (output common mode less vcm)
  settle   benches/model_settle.sp: EPS1 and EPS2, the median residue of each integrator's phases
  impulse  benches/impulse.sp itself, as the impulse bench runs it (meas/impulsebench.py), with its
           record cut to 12 us after the pulse (R38): f0 and Q of the transistors fitted over those
           96 reads (meas/impulse.py ring_figures). model_f0 compares the model with the
           transistors, which the specification's 24 us fit does not bind; 12 us read f0 within
           0.011 kHz of 24 us on the records of a whole run (doc/failures.md, "Run cost")
  model    the model with those parameters (meas/model.py): its impulse, fitted the same way (the
           same 96 reads), and
           a 2048-sample coherent tone at the model's f0, 400 mVpp differential out: gain and SFDR
The share of f0 and Q that the OTAs' finite gain takes (row model_q_gain) is the qgain bench's
(meas/qgainbench.py), which runs the same caps, ota and settle steps (block_parameters) and no
transistor impulse, so that the fault that aims at that row reruns no impulse.
Prints `name = value` lines: the figures, every parameter fed to the model and the CPU seconds of
each step. Any failed simulation or measurement prints the reason and exits non-zero.
Cost (`signoff sim signoff/amaquad.toml model --corner C --samples 0`, 2026-12-24, on the shared
8-core machine): tt 1,025 CPU-s (impulse 895, settle 121 with a 1.75 us record), ss_cold 908 CPU-s
(impulse 804, settle 95 with 1.3 us), over the 10-12 CPU-minute aim: the impulse is most of it. In
the clean-clone CI run of commit 30904b5 (2026-12-24 20:41 UTC): tt 714 CPU-s (impulse 627, settle 79).
With the 12 us record (R38; `signoff sim signoff/amaquad.toml model --corner tt --samples 0`,
2026-12-25, beside other runs): the impulse 164,250 iterations against 290,836 for 24 us, model_f0
+0.0701 % as before.
"""
import math
import sys
from pathlib import Path

import numpy as np

from . import MeasureError
from .bench import EARLY, PERIOD, edges, table
from .capacitors import COUPLINGS, model_capacitors
from .capacitors import NAMES as CAP_NAMES
from .capacitors import UNIT_F, transfer
from .caparray import network_of, pin_nets, read_caps, read_couplings
from . import impulse as transistor_impulse
from . import model
from .impulsebench import OPTIONS, RETRY, TRAN, impulse_run
from .spicerun import Steps, env, main, named, ngspice, with_dir

TONE_SAMPLES = 2048
TONE_SETTLE_NS = 100000.0        # 31 ring time constants (2 Q / w0 = 3.2 us) before the window
TONE_OUT_PP = 0.4                # V, differential output, peak to peak
RESOLUTION = 1e-4               # of a phase's step: a tail that moves less counts as settled
FIT_SPAN = 0.6                   # V, differential output: the tanh fit's span (+-0.3 V per side)
RING_SAMPLES = 96                # reads after the pulse that f0 and Q are fitted to: 12 us
RECORD = ("27.6u", "15.6u")      # the impulse deck's record: 3.53 us to the pulse, then 12.07 us


def short_record(numerics):
    """The impulse deck's lines of a numerics table with the record cut to RECORD[1] (each line
    that names the record must name it once)."""
    out = {}
    for old, new in numerics.items():
        if old.startswith("tran"):
            if new.split().count(RECORD[0]) != 1:
                raise MeasureError(f"the impulse's tran line {new!r} does not end its record at {RECORD[0]}")
            new = " ".join(RECORD[1] if word == RECORD[0] else word for word in new.split())
        out[old] = new
    return out


# ---- block figures -----------------------------------------------------------------------------
def caps_units(log_path):
    """The model's capacitors and the array's couplings (meas/capacitors.py model_capacitors: the
    network of every pin's coupling, joined as the parent joins them, CF's floating plate folded in,
    the mean of the two halves), in units of the nominal cap_cmim unit."""
    path = Path(log_path)
    read_caps(path)                          # the plate-to-plate lines must be there too
    got = model_capacitors(network_of(*read_couplings(path), pin_nets()))
    unit_ff = UNIT_F * 1e15
    return {name: got[name] / unit_ff for name in CAP_NAMES + COUPLINGS}


def read_points(text):
    """(vout, vin, gain) arrays of the `point VX VOUT VIN GAIN` lines, and the named levels."""
    points = []
    for line in text.splitlines():
        if line.startswith("point"):
            words = line.split()
            try:
                if len(words) != 5:
                    raise ValueError
                points.append([float(w) for w in words[1:]])
            except ValueError:
                raise MeasureError(f"model_ota: not `point VX VOUT VIN GAIN`: {line[:60]!r}") from None
    if len(points) < 7:
        raise MeasureError(f"model_ota: only {len(points)} points")
    table_ = np.array(points)
    if not np.all(np.isfinite(table_)):
        raise MeasureError("model_ota: a point is not a finite number")
    if len(np.unique(table_[:, 0])) != len(table_):
        raise MeasureError("model_ota: a point is repeated")
    order = np.argsort(table_[:, 1])
    return table_[order, 1], table_[order, 2], table_[order, 3]


def ota_figures(vout, vin, gain, span=FIT_SPAN):
    """(A, VOS, VSW): the gain at zero output, the input where the output crosses zero, and L of
    gain = A0 (1 - (vout / L)^2) fitted by least squares over |vout| <= span (the signal range)."""
    vout, vin, gain = (np.asarray(x, dtype=float) for x in (vout, vin, gain))
    if np.any(np.diff(vout) <= 0):
        raise MeasureError("model_ota: the output does not rise with the input offset")
    if not (vout[0] < 0 < vout[-1]):
        raise MeasureError("model_ota: the points do not cross zero output")
    zero = np.argmin(np.abs(vout))
    if abs(vout[zero]) > 1e-3:
        raise MeasureError("model_ota: no point at zero output")
    a = gain[zero]
    vos = float(np.interp(0.0, vout, vin))
    inside = np.abs(vout) <= span * (1 + 1e-9)
    if np.count_nonzero(inside) < 5 or np.max(np.abs(vout[inside])) < 0.5 * span:
        raise MeasureError(f"model_ota: too few points within +-{span} V to fit the limit")
    (a0, b), *_ = np.linalg.lstsq(np.column_stack([np.ones(np.count_nonzero(inside)), vout[inside] ** 2]),
                                  gain[inside], rcond=None)
    if not (a > 1 and a0 > 0 and b < 0):
        raise MeasureError(f"model_ota: the gain does not fall with the output (A = {a:.4g}, slope {b:.4g})")
    return float(a), vos, float(math.sqrt(-a0 / b))


def residues(time_, value, starts, ends, least_step, spacing=6e-9):
    """Settling residues of the phases [start, end] that step by least_step or more: the output at
    its read instant (EARLY before end) less the value an exponential through three points spaced by
    `spacing` up to that instant tends to, over the phase's step (from the read instant before the
    phase). A phase whose last two changes add up to no more than RESOLUTION of its step counts as
    settled (residue 0; ff_hot reads a few uV on 50 mV steps, at reltol 1e-4), and so does one whose
    last change turns back by no more than RESOLUTION of its step (the end of an overshoot: with the
    drawn OTA at ff_hot v1 moved 19 uV, then -0.4 uV, on a 54 mV step); one whose last three points
    do not otherwise fall monotonically towards a limit (a ringing tail) is left out. Returns the
    residues."""
    out = []
    for start, end in zip(starts, ends):
        t_s, t_c = start - EARLY, end - EARLY
        if t_s < time_[0] or t_c > time_[-1]:
            raise MeasureError(f"the phase ending at {end:g} s lies outside the record")
        v_s, v_a, v_b, v_c = np.interp([t_s, t_c - 2 * spacing, t_c - spacing, t_c], time_, value)
        if abs(v_c - v_s) < least_step:
            continue
        d1, d2 = v_a - v_b, v_b - v_c
        if abs(d1) + abs(d2) <= RESOLUTION * abs(v_c - v_s):
            out.append(0.0)             # settled within the simulation's resolution
            continue
        if d1 * d2 < 0 and abs(d2) <= RESOLUTION * abs(v_c - v_s):
            out.append(0.0)             # turned back by less than the resolution: the end of an overshoot
            continue
        if d1 == 0 or not 0 < d2 / d1 < 1:
            continue
        ratio = d2 / d1
        limit = v_c - d2 * ratio / (1 - ratio)
        out.append((v_c - limit) / (v_s - limit))
    return np.array(out)


def settle_figures(time_, clk, v1, vo, vdd, after):
    """(EPS1, EPS2, phases used): the median residue of v1 over phase 1 (the one it steps in with a
    quiet input) and of vo over both phases, from the phases that start after `after` (the step)."""
    all_rises = edges(time_, clk, vdd / 2, rising=True)
    all_falls = edges(time_, clk, vdd / 2, rising=False)
    rises, falls = all_rises[all_rises > after], all_falls[all_falls > after]
    if len(rises) < 4 or len(falls) < 4:
        raise MeasureError("the settling record holds fewer than 4 clock periods after the step")
    # phase 1: a rise to the next fall; phase 2: a fall to the next rise
    p1 = [(r, falls[falls > r][0]) for r in rises if np.any(falls > r)]
    p2 = [(f, rises[rises > f][0]) for f in falls if np.any(rises > f)]
    got = []
    for value, phases in ((v1, p1), (vo, p1 + p2)):
        step = 0.01 * np.max(np.abs(value[time_ > after]))
        r = residues(time_, value, [p[0] for p in phases], [p[1] for p in phases], step)
        if len(r) < 3:
            raise MeasureError(f"only {len(r)} phases give a residue; 3 are needed")
        got.append(r)
    return float(np.median(got[0])), float(np.median(got[1])), (len(got[0]), len(got[1]))


# ---- the bench ----------------------------------------------------------------------------------
def block_parameters(step, vdd):
    """The model's parameters from the block decks at this corner (caps, ota, settle; each run by
    step(name, function), which times it) and the block figures to print."""
    # capacitors of the array (extracted when signoff supplies the layout's netlist)
    folder, _ = step("caps", lambda: ngspice("benches/caparray.sp", "caps"))
    units = caps_units(folder / "run.log")

    # the OTA's DC figures
    _, text = step("ota", lambda: ngspice("benches/model_ota.sp", "ota"))
    a, vos_ota, vsw = ota_figures(*read_points(text))
    vcm_ofs = named(text, "vocm_v") - named(text, "vcm_v")

    # settling residues
    folder, _ = step("settle", lambda: ngspice("benches/model_settle.sp", "settle"))
    wave = model_table(folder / "settle.txt", ["clk", "v1", "vo"])
    eps1_raw, eps2_raw, used = settle_figures(wave["time"], wave["clk"], wave["v1"], wave["vo"], vdd, 0.63e-6)

    # the model's parameters: the OTA's sign (outp - outn = +A (inp - inn), inputs crossed onto the
    # virtual grounds) makes the model's VOS the negative of the OTA's input offset
    params = {name: units[name] for name in CAP_NAMES + COUPLINGS}
    params.update({"A1": a, "A2": a, "VOS1": -vos_ota, "VOS2": -vos_ota, "VSW1": vsw, "VSW2": vsw,
                   "EPS1": max(eps1_raw, 0.0), "EPS2": max(eps2_raw, 0.0), "VCM_OFS": vcm_ofs})
    figures = {f"cap_{n.lower()}_units": params[n] for n in CAP_NAMES + COUPLINGS}
    figures.update({"a1": params["A1"], "a2": params["A2"], "a1_db": 20 * math.log10(params["A1"]),
                    "vos1_mv": params["VOS1"] * 1e3, "vos2_mv": params["VOS2"] * 1e3,
                    "vsw1_v": params["VSW1"], "vsw2_v": params["VSW2"],
                    "eps1_ppm": eps1_raw * 1e6, "eps2_ppm": eps2_raw * 1e6,
                    "eps1_phases": used[0], "eps2_phases": used[1], "vcm_ofs_mv": vcm_ofs * 1e3})
    return params, figures


def write_model_params(params, name="amaquad.params", note=""):
    """SIGNOFF_DIR/model/NAME: the parameter file, headed by the corner and where it comes from."""
    mdir = Path(env("SIGNOFF_DIR")) / "model"
    mdir.mkdir(exist_ok=True)
    path = mdir / name
    model.write_params(path, params, [f"amaquad model parameters, corner {env('SIGNOFF_CORNER')}, "
                                      "from the block simulations of meas/modelbench.py" + note])
    return path


def run():
    step = Steps()
    vdd = float(env("SIGNOFF_VDD"))
    params, figures = block_parameters(step, vdd)

    # one transistor impulse at this corner: benches/impulse.sp, meas/impulse.py, run as the impulse
    # bench runs it (meas/impulsebench.py: a stopped transient runs once more, tighter)
    folder, attempts = step("impulse", lambda: impulse_run(numerics=short_record({OPTIONS: OPTIONS, TRAN: TRAN}),
                                                           retry=short_record(RETRY)))
    got = with_dir(folder, lambda: transistor_impulse.ring_figures(RING_SAMPLES))
    f0_t, q_t = got["f0_khz"] * 1e3, got["q"]

    # the model
    def model_runs():
        pfile = write_model_params(params)
        mdir = pfile.parent
        vvp = model.compile_model(mdir)
        _, u, v, _ = model.run_model(vvp, pfile, mdir / "impulse.txt", mode="impulse", amp=0.8, vdda=vdd)
        f0_m, q_m = model.impulse_figures(u, v, RING_SAMPLES)
        f = model.coherent_frequency(f0_m, TONE_SAMPLES)
        # the input for 400 mVpp out: first from the capacitors' continuous transfer, then set again
        # from the model's own output in a first run (a low OTA gain takes gain away at f0)
        amp = TONE_OUT_PP / 2 / abs(transfer(params, f, continuous=True)[1])
        for _ in range(2):
            _, u, v, ready = model.run_model(vvp, pfile, mdir / "tone.txt", mode="tone", amp=amp, freq_hz=f,
                                             samples=TONE_SAMPLES, settle_ns=TONE_SETTLE_NS, vdda=vdd)
            pp = model.tone_figures(u, v, f)["vout_pp"]
            if abs(pp / TONE_OUT_PP - 1) < 0.01:
                break
            amp *= TONE_OUT_PP / pp
        if not np.all(ready == 1):
            raise MeasureError("ready is low in the tone's window")
        return f0_m, q_m, f, amp, model.tone_figures(u, v, f)

    f0_m, q_m, f_tone, amp, tone = step("model", model_runs)
    if abs(tone["vout_pp"] / TONE_OUT_PP - 1) > 0.05:
        raise MeasureError(f"the tone reads {tone['vout_pp'] * 1e3:.1f} mVpp out, not 400 mVpp within 5%")

    figures.update({"f0_transistors_khz": f0_t / 1e3, "q_transistors": q_t,
                    "f0_model_khz": f0_m / 1e3, "q_model": q_m, "tran_attempts": attempts,
                    "f0_err_pct": 100 * (f0_m - f0_t) / f0_t, "q_err_pct": 100 * (q_m - q_t) / q_t,
                    "tone_khz": f_tone / 1e3, "tone_in_mvpp": 2 * amp * 1e3, "tone_out_mvpp": tone["vout_pp"] * 1e3,
                    "tone_gain_db": tone["gain_db"], "sfdr_db": tone["sfdr_db"]})
    figures.update(step.figures())
    return figures


def model_table(path, names):
    from .waveform import read_wrdata
    return read_wrdata(path, names)


if __name__ == "__main__":
    sys.exit(main(run, "model"))
