#!/usr/bin/env python3
# ============================================================
# model_bench.py -- model parameters at the corner, and its SNDR
# ============================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from dsm import model                                             # noqa: E402
from dsm.characterise import characterise                         # noqa: E402
from dsm.measure import MeasurementError                          # noqa: E402
from dsm.spectrum import coherent_bin, sndr_db                    # noqa: E402

SETTLE_CYCLES = 512
RECORD_CYCLES = 65536
AMPLITUDE = 0.5              # -6 dBFS of the 1.0 V differential full scale
TONE_HZ = 1000.0


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    parameters, figures = characterise(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                       float(os.environ["SIGNOFF_TEMP"]),
                                       float(os.environ["SIGNOFF_VDD"]))
    path = folder / "model.params"
    model.write_parameters(parameters, path)

    tone_bin = coherent_bin(RECORD_CYCLES, model.CLOCK_HZ, TONE_HZ)
    tone_hz = tone_bin * model.CLOCK_HZ / RECORD_CYCLES
    binary = model.compile_model(folder)
    trace = model.run(binary, path, folder, SETTLE_CYCLES + RECORD_CYCLES, amplitude=AMPLITUDE, tone_hz=tone_hz)
    levels = 2.0 * trace.bits[SETTLE_CYCLES:] - 1.0

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"tone_hz = {tone_hz:.4f}")
    print(f"x1_peak_v = {abs(trace.x1[SETTLE_CYCLES:]).max():.4f}")
    print(f"x2_peak_v = {abs(trace.x2[SETTLE_CYCLES:]).max():.4f}")
    print(f"sndr_db = {sndr_db(levels, tone_bin):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        sys.exit(f"model: {error}")
