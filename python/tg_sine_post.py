#!/usr/bin/env python3
# ============================================================
# tg_sine_post.py -- harmonics of the sampled input charge
# ============================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from dsm.measure import MeasurementError, crossing_times, sample_at  # noqa: E402
from dsm.spectrum import harmonics_dbfs                             # noqa: E402
from dsm.wrdata import read_table                                   # noqa: E402

SETTLE = 8
SAMPLES = 512
PERIODS = 1
FULL_SCALE = 1.0           # differential peak, refp - refn
AFTER_FALL = 1.5e-9        # both plates float between p1d fall and p2 rise


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(folder / "tg_sine.txt", ["time", "v(p1d)", "v(bp)", "v(tp)", "v(bn)", "v(tn)"])
    time = table["time"]

    # charge over Cs at the end of each sampling phase, in volts differential
    falls = crossing_times(time, table["v(p1d)"], vdd / 2, rising=False) + AFTER_FALL
    falls = falls[SETTLE:SETTLE + SAMPLES]
    if falls.size != SAMPLES:
        raise MeasurementError(f"{falls.size} sampling phases after the first {SETTLE}, not {SAMPLES}")
    sampled = (sample_at(time, table["v(bp)"] - table["v(tp)"], falls)
               - sample_at(time, table["v(bn)"] - table["v(tn)"], falls))

    levels = harmonics_dbfs(sampled, PERIODS, FULL_SCALE)
    print(f"tone_dbfs = {levels[1]:.3f}")
    for order in (2, 3, 4, 5):
        print(f"hd{order}_dbfs = {levels[order]:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError) as error:
        sys.exit(f"tg_sine_post: {error}")
