#!/usr/bin/env python3
# ============================================================
# mod_dc_post.py -- bitstream mean error of a mod_dc run
# ============================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from dsm.measure import MeasurementError, bitstream, dc_mean_error  # noqa: E402
from dsm.wrdata import read_table                                   # noqa: E402

PERIOD = 488.28125e-9
SETTLE = 32
COUNT = 256
IDEAL = 0.5


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(folder / "mod_dc.txt", ["time", "v(clk)", "v(dout)"])

    # dout is read a quarter period before each rising clk edge, which is the
    # value that the edge replaces, away from the retiming transition
    bits = bitstream(table["time"], table["v(clk)"], table["v(dout)"], vdd, skew=-PERIOD / 4)
    print(f"cycles = {bits.size}")
    print(f"mean_error_pct = {dc_mean_error(bits, SETTLE, COUNT, IDEAL):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError) as error:
        sys.exit(f"mod_dc_post: {error}")
