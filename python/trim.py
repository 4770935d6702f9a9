#!/usr/bin/env python3
# ============================================================
# trim.py -- production offset trim of the first integrator
# ============================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from dsm.characterise import extracted                          # noqa: E402
from dsm.measure import CLOCK_PERIOD as PERIOD, MeasurementError, offset_mv, sample_at  # noqa: E402
from dsm.ngspice import Session                                 # noqa: E402
from dsm.search import sar_trim                                 # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "offset_dc.sp"
CLOCK_DELAY = 10e-9
RESET_CYCLES = 4
WINDOW_CYCLES = 8
BITS = 5
UNTRIMMED_CODE = 16

# A higher code sinks more of the trim current from trimp, which this bench
# reads as a lower offset (about -1.2 mV a code).
SLOPE = -1


def deck_text(header, netlist):
    body = BENCH.read_text()

    # An extracted dsm_int1 is flat, so ota1's nets inside it are xota_NAME.
    if extracted(Path(netlist).read_text(), "dsm_int1"):
        body = body.replace("xint1.xota.", "xint1.xota_")

    lines = [line for line in body.splitlines()[1:] if line.strip().lower() != ".end"]
    return "\n".join(["* offset_dc for the trim search", f".include {header}", f".include {netlist}", *lines, ".end", ""])


class OffsetBench:
    def __init__(self, session):
        self.session = session
        self.x1_starts = []

    def reset(self, temp):
        self.session.command("reset")
        if temp is not None:
            # a reset brings back the deck's .temp, so the option comes after it
            self.session.command(f"option temp={temp}")

    def offset(self, code, vdd=None, temp=None):
        for bit in range(BITS):
            self.session.command(f"alterparam b{bit}={(code >> bit) & 1}")
        if vdd is not None:
            self.session.command(f"alterparam vdd={vdd}")
        self.reset(temp)

        # The CMFB control node starts at pb, which the operating point gives.
        self.session.command("op")
        self.session.command(f"alterparam cmc_ic={self.session.vector('v(pb)')[0]:.4f}")
        self.reset(temp)
        self.session.command("run")

        time = self.session.vector("time")
        x1 = self.session.vector("v(x1p)") - self.session.vector("v(x1n)")
        start = CLOCK_DELAY + (RESET_CYCLES + 0.4) * PERIOD
        end = start + WINDOW_CYCLES * PERIOD
        x1_start, x1_end = sample_at(time, x1, [start, end])
        self.x1_starts.append(float(x1_start))
        return offset_mv(x1_start, x1_end, WINDOW_CYCLES)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = folder / "offset_dc.sp"
    deck.write_text(deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    session = Session(folder / "ngspice.log")
    session.source(deck)
    bench = OffsetBench(session)

    # search at the corner's own supply and temperature
    code, trimmed, trials = sar_trim(bench.offset, BITS, SLOPE)
    untrimmed = trials[UNTRIMMED_CODE] if UNTRIMMED_CODE in trials else bench.offset(UNTRIMMED_CODE)

    # drift of the trimmed offset
    supply = [bench.offset(code, vdd=level) for level in (1.62, 1.98)]
    temperature = [bench.offset(code, vdd=vdd, temp=level) for level in (0, 85)]

    print(f"trim_code = {code}")
    print(f"trim_trials = {len(trials)}")
    print(f"x1_start_max_v = {max(abs(value) for value in bench.x1_starts):.4f}")
    print(f"untrimmed_offset_mv = {untrimmed:.4f}")
    print(f"trimmed_offset_mv = {abs(trimmed):.4f}")
    print(f"supply_drift_mv = {max(abs(value - trimmed) for value in supply):.4f}")
    print(f"temp_drift_mv = {max(abs(value - trimmed) for value in temperature):.4f}")
    session.close()


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError) as error:
        sys.exit(f"trim: {error}")
