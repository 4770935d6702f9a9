#!/usr/bin/env python3
# ============================================================
# mod_startup_post.py -- settling after the supply ramp
# ============================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from dsm.measure import (MeasurementError, bits_to_levels, crossing_times, dout_bits, sample_at,  # noqa: E402
                         settle_cycles, triangular_mean)
from dsm.wrdata import read_table                                                                          # noqa: E402

RAMP_END = 5e-6
RANGES = {"x1": 0.44, "x2": 0.86}       # op-amp ranges of the ideal loop
OUTPUT_CM = 0.9
REFN = 0.4                               # the bench's refn, the Cs1 top-plate reset level
CM_WINDOW = 0.050
MEAN_WINDOW_PCT = 5
MEAN_CYCLES = 64
IDEAL = 0.5


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["v(xdut.p1)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)",
             "v(xdut.xint1.vgp)", "v(xdut.xint1.vgn)", "v(xdut.xint2.vgp)", "v(xdut.xint2.vgn)"]
    table = read_table(folder / "mod_startup.txt", ["time", "v(clk)", "v(dout)", *names])
    time = table["time"]

    # every p1 fall after the ramp, sampled just before it
    falls = crossing_times(time, table["v(xdut.p1)"], vdd / 2, rising=False)
    instants = falls[falls > RAMP_END] - 1e-9
    at = {name: sample_at(time, table[name], instants) for name in names}

    common_modes = {
        "ota1 input": (at["v(xdut.xint1.vgp)"] + at["v(xdut.xint1.vgn)"]) / 2,
        "ota1 output": (at["v(xdut.x1p)"] + at["v(xdut.x1n)"]) / 2,
        "ota2 input": (at["v(xdut.xint2.vgp)"] + at["v(xdut.xint2.vgn)"]) / 2,
        "ota2 output": (at["v(xdut.x2p)"] + at["v(xdut.x2n)"]) / 2,
    }
    states = {"x1": at["v(xdut.x1p)"] - at["v(xdut.x1n)"], "x2": at["v(xdut.x2p)"] - at["v(xdut.x2n)"]}
    final = {name: float(values[-16:].mean()) for name, values in common_modes.items()}

    # health of the final state, so that a loop stuck at a rail cannot pass
    bits = dout_bits(time, table["v(clk)"], table["v(dout)"], vdd)
    if bits.size < MEAN_CYCLES:
        raise MeasurementError(f"{bits.size} bits, fewer than {MEAN_CYCLES}")
    # The triangular mean, since a plain mean of 64 bits moves 6% with the
    # phase of the bit pattern.
    y_mean = triangular_mean(bits_to_levels(bits[-MEAN_CYCLES:]))
    design = {"ota1 input": REFN + 0.9 - vdd / 2, "ota1 output": OUTPUT_CM, "ota2 input": 0.0, "ota2 output": OUTPUT_CM}
    health = [(name, abs(final[name] - design[name]) <= CM_WINDOW) for name in design]
    health.append(("bitstream mean", abs(y_mean - IDEAL) <= IDEAL * MEAN_WINDOW_PCT / 100))

    for name, value in final.items():
        print(f"{name.replace(' ', '_')}_cm_v = {value:.4f}")
    print(f"y_mean_last64 = {y_mean:.4f}")
    print(f"settle_cycles = {settle_cycles(common_modes, states, RANGES, health=health)}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError) as error:
        sys.exit(f"mod_startup_post: {error}")
