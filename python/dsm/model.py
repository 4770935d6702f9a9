# ============================================================
# model.py -- runs the real-number model in Icarus
# ============================================================

import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import MeasurementError

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "model" / "dsm_model.sv", ROOT / "rtl" / "dsm_ctrl.sv", ROOT / "benches" / "model_tb.sv"]
CLOCK_HZ = 2.048e6

# the names that model/dsm_model.sv reads, in its order
PARAMETERS = (
    "k1", "k2", "w_u", "w_x1", "w_x2", "summer_gain", "vref", "clock_hz", "temp_k",
    "gain1", "beta1", "cs1_f", "slew1_v_us", "tau1_ns", "window1_ns", "white1_v2hz", "flicker1_v2", "ugf1_hz",
    "gain2", "beta2", "cs2_f", "slew2_v_us", "tau2_ns", "window2_ns", "white2_v2hz", "flicker2_v2", "ugf2_hz",
    "csum_f", "quant_offset_v", "limit1_v", "limit2_v", "seed",
)


class ModelError(MeasurementError):
    """The model did not compile or run, or its trace is incomplete."""


@dataclass
class Trace:
    """States at each clk rise (those that the next fall decides on), the
    input sampled at that fall, and the decision made there. dout and rst are
    dsm_ctrl's outputs of the previous cycle, so a cycle whose rst is 1 holds
    states that the reset cleared."""
    u: np.ndarray
    x1: np.ndarray
    x2: np.ndarray
    bits: np.ndarray
    dout: np.ndarray
    rst: np.ndarray


# ------------------------------------------------------------ parameter files

def write_parameters(values, path):
    missing = [name for name in PARAMETERS if name not in values]
    extra = [name for name in values if name not in PARAMETERS]
    if missing or extra:
        raise ModelError(f"model parameters: missing {missing}, unknown {extra}")
    for name in PARAMETERS:
        if not math.isfinite(float(values[name])):
            raise ModelError(f"model parameter {name} is {values[name]}")
    lines = [f"{name:<15} {float(values[name]):.9g}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 or fields[0] not in PARAMETERS:
            raise ModelError(f"{path}:{number}: not a model parameter line: {line!r}")
        values[fields[0]] = float(fields[1])
    if set(values) != set(PARAMETERS):
        raise ModelError(f"{path}: missing {sorted(set(PARAMETERS) - set(values))}")
    return values


# ------------------------------------------------------------ runs

def compile_model(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), *map(str, SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not binary.exists():
        raise ModelError(f"iverilog failed: {result.stderr.strip()[:500]}")
    return binary


def run(binary, parameters, folder, cycles, amplitude=0.0, tone_hz=0.0, dc=0.0, name="trace"):
    folder = Path(folder)
    trace_path = folder / f"{name}.txt"
    command = ["vvp", "-n", str(binary), f"+model_params={parameters}", f"+cycles={int(cycles)}",
               f"+trace={trace_path}", f"+amplitude={amplitude:.12g}", f"+tone_hz={tone_hz:.12g}", f"+dc={dc:.12g}"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"model run failed: {(result.stdout + result.stderr).strip()[-500:]}")
    return read_trace(trace_path, cycles)


def read_trace(path, cycles):
    try:
        table = np.loadtxt(path, dtype=str, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"model trace {path}: {error}") from None
    if table.shape != (cycles + 1, 7):
        raise ModelError(f"model trace {path}: {table.shape[0]} lines of {table.shape[1]}, "
                         f"expected {cycles + 1} of 7")
    try:
        u, x1, x2 = (table[:cycles, column].astype(float) for column in (1, 2, 3))
        bits = table[1:, 4].astype(int)
    except ValueError as error:
        raise ModelError(f"model trace {path}: {error}") from None
    dout = table[:cycles, 5]
    rst = table[:cycles, 6]
    if not np.all(np.isfinite(x1)) or not np.all(np.isfinite(x2)):
        raise ModelError(f"model trace {path}: states hold nan or inf")
    return Trace(u, x1, x2, bits, dout, rst)
