#!/usr/bin/env python3
# ============================================================
# agreement.py -- first-integrator RMS, model against transistors
# ============================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from dsm import model                                             # noqa: E402
from dsm.characterise import TRANSIENT_SPICEINIT, CharacterisationError, characterise, run_ngspice  # noqa: E402,E501
from dsm.measure import CLOCK_PERIOD, MeasurementError, crossing_times, sample_at  # noqa: E402
from dsm.spectrum import rms_error_pct                            # noqa: E402
from dsm.wrdata import read_table                                 # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "agreement.sp"
TOP = ROOT / "spice" / "dsm_top.spice"
CYCLES = 264
SETTLE_CYCLES = 32
WINDOW_CYCLES = 200
AMPLITUDE = 0.5
TONE_HZ = 1000.0

def standard_cells(names):
    """The kit's subckts of the logic's pin buffers, which no listed cell holds."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    cells = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise CharacterisationError(f"{library}: no subckt {name}")
        cells.append(match.group(0))
    return "\n".join(cells)


def transistor_deck(header, netlist):
    lines = DECK.read_text().splitlines()
    body = [line for line in lines[1:] if not re.match(r"^\s*\.(include|end)\b", line, re.I)]
    top = TOP.read_text().replace("$ROOT", str(ROOT))
    buffers = sorted(set(re.findall(r"sky130_fd_sc_hd__\w+", top)))
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", standard_cells(buffers), top, *body,
                      ".end", ""])


def transistor_x1(folder, header, netlist, vdd):
    folder = Path(folder) / "transistors"
    run_ngspice("agreement", transistor_deck(header, netlist), folder, TRANSIENT_SPICEINIT)

    table = read_table(folder / "agreement.txt", ["time", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.p1)"])
    time = table["time"]
    x1 = table["v(xdut.x1p)"] - table["v(xdut.x1n)"]
    falls = crossing_times(time, table["v(xdut.p1)"], vdd / 2, rising=False)
    if len(falls) < SETTLE_CYCLES + WINDOW_CYCLES:
        raise MeasurementError(f"agreement: {len(falls)} p1 falls, {SETTLE_CYCLES + WINDOW_CYCLES} needed")

    # one fall a cycle, the first half a period after the first clk rise at 10 ns
    expected = 10e-9 + CLOCK_PERIOD / 2 + CLOCK_PERIOD * np.arange(len(falls))
    if np.max(np.abs(falls - expected)) > 20e-9:
        raise MeasurementError("agreement: p1 falls are not one a cycle at the clk falls")
    return np.asarray(sample_at(time, x1, falls))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # model at the corner
    # A constant quantizer offset moves x1's RMS under this sine by under 3 %, so
    # the static offset stands alone here, without the model bench's mismatch run.
    parameters, figures = characterise(folder, header, netlist, float(os.environ["SIGNOFF_TEMP"]), vdd,
                                       quant_seeds=())
    path = folder / "model.params"
    model.write_parameters(parameters, path)
    binary = model.compile_model(folder)
    trace = model.run(binary, path, folder, CYCLES, amplitude=AMPLITUDE, tone_hz=TONE_HZ)

    # transistors
    measured = transistor_x1(folder, header, netlist, vdd)

    window = slice(SETTLE_CYCLES, SETTLE_CYCLES + WINDOW_CYCLES)
    x1_model = trace.x1[window]
    x1_transistors = measured[window]
    np.savetxt(folder / "x1.txt", np.column_stack([x1_transistors, x1_model]), fmt="%.6e",
               header="x1 at the p1 falls 32 to 231, transistors and model (V)")

    print(f"x1_rms_transistors_v = {np.sqrt(np.mean(x1_transistors ** 2)):.5f}")
    print(f"x1_rms_model_v = {np.sqrt(np.mean(x1_model ** 2)):.5f}")
    print(f"x1_peak_transistors_v = {np.max(np.abs(x1_transistors)):.4f}")
    print(f"x1_peak_model_v = {np.max(np.abs(x1_model)):.4f}")
    print(f"int1_rms_error_pct = {rms_error_pct(x1_transistors, x1_model):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        sys.exit(f"agreement: {error}")
