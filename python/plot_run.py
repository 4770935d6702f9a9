#!/usr/bin/env python3
# ============================================================
# plot_run.py -- x1, x2 and bitstream of a mod_dc run
# ============================================================

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

from dsm.measure import CLOCK_PERIOD, MeasurementError, crossing_times, dout_bits, sample_at  # noqa: E402
from dsm.wrdata import read_table                                             # noqa: E402


def main(run_folder, picture, vdd=1.8, title="mod_dc at tt"):
    found = sorted(Path(run_folder).rglob("mod_dc.txt"))
    if not found:
        raise MeasurementError(f"no mod_dc.txt under {run_folder}")
    table = read_table(found[-1], ["time", "v(clk)", "v(dout)", "v(xdut.x1p)", "v(xdut.x1n)",
                                   "v(xdut.x2p)", "v(xdut.x2n)", "v(xdut.p1)"])
    time = table["time"]
    x1 = table["v(xdut.x1p)"] - table["v(xdut.x1n)"]
    x2 = table["v(xdut.x2p)"] - table["v(xdut.x2n)"]
    falls = crossing_times(time, table["v(xdut.p1)"], vdd / 2, rising=False) - 1e-9
    bits = dout_bits(time, table["v(clk)"], table["v(dout)"], vdd)

    # waveforms and per-cycle samples
    figure, axes = plt.subplots(3, 1, figsize=(8, 6), sharex=True)
    axes[0].plot(time * 1e6, x1, lw=0.6, color="0.6")
    axes[0].plot(falls * 1e6, sample_at(time, x1, falls), ".", ms=3)
    axes[0].set_ylabel("x1 (V)")
    axes[1].plot(time * 1e6, x2, lw=0.6, color="0.6")
    axes[1].plot(falls * 1e6, sample_at(time, x2, falls), ".", ms=3)
    axes[1].set_ylabel("x2 (V)")
    axes[2].step([(k + 1) * CLOCK_PERIOD * 1e6 for k in range(bits.size)], bits, where="post", lw=0.8)
    axes[2].set_ylabel("dout")
    axes[2].set_xlabel("time (us)")
    axes[0].set_title(title)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    Path(picture).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(picture, dpi=90)
    print(f"wrote {picture}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:3])
    except (MeasurementError, TypeError) as error:
        sys.exit(f"plot_run: {error}")
