#!/usr/bin/env python3
# ============================================================
# mod_dc_post.py -- bitstream mean error of a mod_dc run
# ============================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from dsm.measure import CLOCK_PERIOD, MeasurementError, dc_mean_error, dout_bits  # noqa: E402
from dsm.wrdata import read_table                                   # noqa: E402

SETTLE = 32
COUNT = 256
IDEAL = 0.5


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(folder / "mod_dc.txt", ["time", "v(clk)", "v(dout)", "v(xdut.x1p)", "v(xdut.x1n)",
                                               "v(xdut.x2p)", "v(xdut.x2n)"])

    bits = dout_bits(table["time"], table["v(clk)"], table["v(dout)"], vdd)
    print(f"cycles = {bits.size}")
    print(f"mean_error_pct = {dc_mean_error(bits, SETTLE, COUNT, IDEAL):.4f}")
    print(f"minus_bits = {int(np.sum(bits[SETTLE:SETTLE + COUNT] == 0))}")

    # largest differential swing of each op-amp over the measured cycles
    window = table["time"] >= SETTLE * CLOCK_PERIOD
    for state in ("x1", "x2"):
        swing = table[f"v(xdut.{state}p)"][window] - table[f"v(xdut.{state}n)"][window]
        print(f"{state}_peak_v = {np.max(np.abs(swing)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError) as error:
        sys.exit(f"mod_dc_post: {error}")
