"""The real-number model (model/amaquad_model.sv) in Icarus: its parameter file, its runs and the
figures of its records.

benches/model_tb.sv writes one line per falling clock edge: time (ns), u = inp - inn, outp - outn
just after the model's update at that edge (the output at the end of phase 1) and ready, then END.
The impulse is fitted as the transistor impulse is (meas/impulse.py pulse_response, then
meas/ringfit.py fit_ringing on the samples after the pulse); the tone's gain and spurious-free range
come from meas/spectrum.py on its held samples.
"""
import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import MeasureError
from .bench import PERIOD
from .capacitors import COUPLINGS
from .impulse import pulse_response
from .ringfit import fit_ringing
from .spectrum import sfdr_db, tone_gain_db

NAMES = ("CA", "CB", "C1", "C3", "C4", "C5", "CF", "A1", "A2", "VOS1", "VOS2", "VSW1", "VSW2",
         "EPS1", "EPS2", "VCM_OFS") + COUPLINGS
ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("benches/model_tb.sv", "model/amaquad_model.sv", "rtl/amaquad_seq.sv")


def write_params(path, params, header=()):
    """The model's parameter file: every name of NAMES once, `NAME VALUE` a line, comments first."""
    missing = [name for name in NAMES if name not in params]
    extra = [name for name in params if name not in NAMES]
    if missing or extra:
        raise MeasureError(f"model parameters: missing {missing}, unknown {extra}")
    lines = [f"# {line}" for line in header]
    for name in NAMES:
        value = float(params[name])
        if not math.isfinite(value):
            raise MeasureError(f"model parameter {name} is not a finite number")
        lines.append(f"{name} {value:.12g}")
    Path(path).write_text("\n".join(lines) + "\n")


def kit_verilog():
    """The kit's stdcell Verilog that the sequencer's RTL instantiates."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set: the sequencer needs the kit's stdcell Verilog")
    folder = Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    files = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for file in files:
        if not file.is_file():
            raise MeasureError(f"{file}: no such file")
    return files


def compile_model(folder):
    """Compile the model's bench with Icarus into folder/model_tb.vvp; its path."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} not found")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "model_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(target)] + [str(ROOT / s) for s in SOURCES] + [str(f) for f in kit_verilog()]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        errors = [line for line in done.stderr.splitlines() if "sorry: ifnone" not in line]
        raise MeasureError("iverilog failed: " + " | ".join(errors[-5:]))
    return target


def run_model(vvp, params_file, out, **plusargs):
    """Run the compiled bench; the samples it wrote (read_samples). A $fatal or any non-zero exit raises."""
    if Path(out).exists():
        Path(out).unlink()
    command = ["vvp", "-n", str(vvp), f"+amaquad_params={params_file}", f"+out={out}"]
    command += [f"+{name}={value}" for name, value in plusargs.items()]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError("the model stopped: " + " | ".join((done.stdout + done.stderr).strip().splitlines()[-3:]))
    return read_samples(out)


def read_samples(path):
    """(time in s, u, v, ready) arrays from the bench's record; it must end with END."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[-1].strip() != "END":
        raise MeasureError(f"{path}: the record does not end with END: the model did not finish")
    rows = []
    for number, line in enumerate(lines[:-1], 1):
        words = line.split()
        try:
            if len(words) != 4 or words[3] not in ("0", "1"):
                raise ValueError
            rows.append([float(words[0]), float(words[1]), float(words[2]), float(words[3])])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not `time u v ready`: {line[:60]!r}") from None
    if len(rows) < 8:
        raise MeasureError(f"{path}: only {len(rows)} samples")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not a finite number")
    if np.any(np.abs(np.diff(table[:, 0]) - PERIOD * 1e9) > 1e-3):
        raise MeasureError(f"{path}: the samples are not one clock period apart")
    return table[:, 0] * 1e-9, table[:, 1], table[:, 2], table[:, 3]


def impulse_figures(u, v, samples=None):
    """(f0 in Hz, Q) of the model's impulse, fitted as the transistor impulse is: over every sample
    from the pulse on (at least 24 us), or over the first `samples` of them, as
    meas/impulse.py ring_figures fits a shorter transistor impulse."""
    if samples is None:
        _, response, _ = pulse_response(u, v)
    else:
        _, response, _ = pulse_response(u, v, samples)
        response = response[:samples]
    f0, q, _, _, _ = fit_ringing(response[1:], PERIOD)
    return f0, q


def tone_figures(u, v, frequency):
    """Gain (dB), SFDR (dB) and peak-to-peak output (V) of a coherent record of held samples."""
    return {"gain_db": tone_gain_db(v, u, PERIOD, frequency), "sfdr_db": sfdr_db(v, PERIOD, frequency),
            "vout_pp": float(np.max(v) - np.min(v))}


def coherent_frequency(target, samples):
    """The frequency nearest target whose record of samples (at 8 MHz) holds an odd whole number of cycles."""
    if samples < 16:
        raise MeasureError("a coherent record needs at least 16 samples")
    cycles = target * PERIOD * samples
    odd = 2 * math.floor(cycles / 2) + 1
    best = min((odd - 2, odd, odd + 2), key=lambda k: abs(k - cycles))
    if best < 1 or best >= samples / 2:
        raise MeasureError(f"no odd cycle count near {cycles:.2f} in {samples} samples")
    return best / (PERIOD * samples)
