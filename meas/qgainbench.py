"""The qgain bench: the share of f0 and Q that the OTAs' finite DC gain takes, in the real-number
model (row model_q_gain; the architecture's budget, "Budgets": 0.1% of f0, -1% of Q). A command
bench (signoff/amaquad.toml, bench qgain) that signoff runs once a corner, as the model bench.

Steps, as meas/modelbench.py's (block_parameters), each in its own folder under SIGNOFF_DIR:
  caps     benches/caparray.sp: the array's capacitors (extracted), in cap_cmim units
  ota      benches/model_ota.sp: A, VOS, VSW, VCM_OFS of the OTA
  settle   benches/model_settle.sp: EPS1 and EPS2
  model    the model's impulse (meas/model.py) with those parameters, and again with A1 = A2 = 1e9
           and every other parameter the same: f0_gain_pct and q_gain_pct are the model's f0 and Q
           against the near-ideal gain's, in percent (negative where the finite gain lowers them)
No transistor impulse: a fault that lowers the OTA's gain reruns this bench, not the macro.
Prints `name = value` lines: the shares, the two models' f0 and Q, the block figures and the CPU
seconds of each step. Any failed simulation or measurement prints the reason and exits non-zero.
Cost and figures (`signoff sim signoff/amaquad.toml qgain --corner tt --samples 0`, 2026-12-24,
schematic cells with the extracted array, shared 8-core machine): 82 CPU-s (settle 75, ota 7),
q_gain_pct -0.4646 and f0_gain_pct -0.0781 (ss_cold -0.4966 and -0.0835 in 87 CPU-s, ff_hot
-0.6633 and -0.1117 in 85 CPU-s, both 2026-12-25), as the model bench printed them in the clean-clone CI run of
commit 30904b5; with tests/faults/ota_second_stage_short.patch applied to a copy, A falls
from 1873 to 362 and q_gain_pct reads -2.363 (77 CPU-s), as the faults check read it before.
"""
import sys

from . import MeasureError
from . import model
from .modelbench import block_parameters, write_model_params
from .spicerun import Steps, env, main

IDEAL_GAIN = 1e9


def shares(f0_model, q_model, f0_ideal, q_ideal):
    """(f0_gain_pct, q_gain_pct): the model's f0 and Q against the same model with A = 1e9, in %."""
    for name, value in (("f0", f0_model), ("Q", q_model), ("ideal f0", f0_ideal), ("ideal Q", q_ideal)):
        if not value > 0:
            raise MeasureError(f"the model's {name} is {value}, not a positive number")
    return 100 * (f0_model / f0_ideal - 1), 100 * (q_model / q_ideal - 1)


def model_impulses(vvp, measured, ideal, folder, vdd):
    """(f0, Q) of the model's impulse with each parameter file."""
    got = []
    for params, name in ((measured, "impulse.txt"), (ideal, "impulse_ideal_gain.txt")):
        _, u, v, _ = model.run_model(vvp, params, folder / name, mode="impulse", amp=0.8, vdda=vdd)
        got.append(model.impulse_figures(u, v))
    return got


def run():
    step = Steps()
    vdd = float(env("SIGNOFF_VDD"))
    params, figures = block_parameters(step, vdd)

    def model_runs():
        measured = write_model_params(params)
        ideal = write_model_params(params | {"A1": IDEAL_GAIN, "A2": IDEAL_GAIN}, "ideal_gain.params",
                                   f"; A1 = A2 = {IDEAL_GAIN:g}")
        vvp = model.compile_model(measured.parent)
        return model_impulses(vvp, measured, ideal, measured.parent, vdd)

    (f0_m, q_m), (f0_i, q_i) = step("model", model_runs)
    f0_pct, q_pct = shares(f0_m, q_m, f0_i, q_i)
    figures.update({"f0_model_khz": f0_m / 1e3, "q_model": q_m, "f0_ideal_gain_khz": f0_i / 1e3,
                    "q_ideal_gain": q_i, "f0_gain_pct": f0_pct, "q_gain_pct": q_pct})
    figures.update(step.figures())
    return figures


if __name__ == "__main__":
    sys.exit(main(run, "qgain"))
