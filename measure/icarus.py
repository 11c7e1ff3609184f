"""Running the real-number model in Icarus and reading what it writes."""

import subprocess
from pathlib import Path

import numpy as np

from .response import MeasurementError, impulse_gain_db

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "jullowpass.sv", ROOT / "model" / "drive.sv"]
STEP = 10e-9
IMPULSE = 0.1
IMPULSE_STOP = 200e-6

# every parameter the model reads, in the order they are written
NAMES = (
    [f"k0_code{code}" for code in range(16)] + [f"k2_code{code}" for code in range(16)]
    + ["g_out", "g_out_off", "excess_phase", "c_in", "c_out", "c_in_off", "c_out_off",
       "c_array1", "c_array2", "c_array3", "c_bridge", "c_wire1", "c_wire2", "c_wire3", "c_load",
       "kick_current", "kick_conductance", "kick_limit",
       "trip_high", "trip_low", "delay_rise", "delay_fall"]
)


def write_params(path, values, comment):
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise MeasurementError(f"model parameters missing: {' '.join(missing)}")
    bad = [name for name in NAMES if not np.isfinite(values[name])]
    if bad:
        raise MeasurementError(f"model parameters not finite: {' '.join(bad)}")
    lines = [f"# {comment}"] + [f"{name} {values[name]:.9g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            name, value = words
            values[name] = float(value)
        except ValueError:
            raise MeasurementError(f"{path} line {number} is not 'name value'") from None
    return values


def compile_model(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise MeasurementError(f"iverilog failed: {result.stderr.strip()[:500]}")
    return target


def run_model(vvp, params, folder, label, mode, code, stop, record_from=0.0, every=1, **plusargs):
    """One run of the model; returns the samples (time, vout, vnode2) and, in test mode, the changes."""
    folder = Path(folder)
    samples = folder / f"{label}.samples"
    changes = folder / f"{label}.changes"
    for stale in (samples, changes):
        stale.unlink(missing_ok=True)
    arguments = [f"+model_params={params}", f"+mode={mode}", f"+trim={code}", f"+stop={stop:.9g}",
                 f"+record_from={record_from:.9g}", f"+every={every}", f"+samples={samples}"]
    if mode == "test":
        arguments.append(f"+changes={changes}")
    arguments += [f"+{name}={value:.12g}" for name, value in plusargs.items()]
    result = subprocess.run(["vvp", "-n", str(vvp), *arguments], capture_output=True, text=True)
    (folder / f"{label}.log").write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in text.upper() or "$finish called" not in text:
        raise MeasurementError(f"the model failed on {label}: {text.strip()[-500:]}")

    table = np.loadtxt(samples, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] != 3:
        raise MeasurementError(f"{samples.name} holds no samples")
    if mode != "test":
        return table, None
    found = np.loadtxt(changes, ndmin=2) if changes.stat().st_size else np.empty((0, 2))
    return table, found


def model_gain_db(vvp, params, folder, label, code, freq):
    """The model's gain in dB at freq, from its response to an input held for one step."""
    table, _ = run_model(vvp, params, folder, label, "impulse", code, IMPULSE_STOP, record_from=1e-6,
                         amplitude=IMPULSE)
    return impulse_gain_db(table[:, 1], STEP, IMPULSE, freq)
