# ============================================================
# test_trim.py -- trim procedure against a stand-in simulator
# ============================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import trim                                     # noqa: E402
from dsm.measure import MeasurementError        # noqa: E402
from dsm.ngspice import SimulationError         # noqa: E402
from dsm.search import sar_trim                 # noqa: E402


class FakeSession:
    """Answers like ngspice would for an integrator with a given offset:
    x1 steps by -0.3 x offset in each integrating phase once the reset ends."""

    def __init__(self, offset_at_mid_mv, lsb_mv=1.0, x1_start=0.0, drop=None, pb=0.63):
        self.params = {}
        self.pb = pb
        self.offset_at_mid_mv = offset_at_mid_mv
        self.lsb_mv = lsb_mv
        self.x1_start = x1_start
        self.drop = drop

    def command(self, line):
        if line.startswith("alterparam"):
            name, value = line.split()[1].split("=")
            self.params[name] = float(value)

    def vector(self, name):
        if name == self.drop:
            raise SimulationError(f"ngspice has no real vector {name}")
        if name == "v(pb)":
            return np.array([self.pb])
        code = sum(int(self.params.get(f"b{bit}", 0)) << bit for bit in range(5))
        offset = (self.offset_at_mid_mv + trim.SLOPE * self.lsb_mv * (code - 15.5)) * 1e-3
        time = np.linspace(0, 21 * trim.PERIOD, 4001)
        phase = (time - trim.CLOCK_DELAY) / trim.PERIOD
        cycles = np.clip(np.floor(phase - 0.6) - trim.RESET_CYCLES + 1, 0, None)
        x1 = self.x1_start - 0.3 * offset * cycles
        return {"time": time, "v(x1p)": 0.9 + x1 / 2, "v(x1n)": 0.9 - x1 / 2}[name]


def test_offset_of_a_known_drift():
    bench = trim.OffsetBench(FakeSession(offset_at_mid_mv=-3.5))
    # code 16 is half an LSB above the middle
    assert bench.offset(16) == pytest.approx(-3.5 + 0.5 * trim.SLOPE, abs=1e-6)
    assert bench.offset(31) == pytest.approx(-3.5 + 15.5 * trim.SLOPE, abs=1e-6)


def test_search_on_the_stand_in_cancels_the_offset():
    bench = trim.OffsetBench(FakeSession(offset_at_mid_mv=-6.2))
    code, offset, trials = sar_trim(bench.offset, trim.BITS, trim.SLOPE)
    assert code == round(15.5 + 6.2 * trim.SLOPE)
    assert abs(offset) <= 0.5
    assert len(trials) <= 7


def test_cmfb_start_follows_the_operating_point():
    session = FakeSession(0.0, pb=0.712)
    trim.OffsetBench(session).offset(16)
    assert session.params["cmc_ic"] == pytest.approx(0.712)


@pytest.mark.parametrize("vector", ["v(x1n)", "v(pb)"])
def test_missing_vector_fails(vector):
    bench = trim.OffsetBench(FakeSession(0.0, drop=vector))
    with pytest.raises(MeasurementError):
        bench.offset(16)


def test_trial_starting_off_range_fails():
    bench = trim.OffsetBench(FakeSession(0.0, x1_start=0.45))
    with pytest.raises(MeasurementError):
        bench.offset(16)


SCHEMATIC = """.subckt dsm_int1 inp inn x1p x1n vdd vss
xota vgp vgn x1p x1n vdd vss dsm_ota1
.ends
"""
EXTRACTED = """.subckt dsm_int1 inp inn x1p x1n vdd vss
X12 xota_cmc pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends
"""


@pytest.mark.parametrize("netlist, node", [(SCHEMATIC, "xint1.xota.cmc"), (EXTRACTED, "xint1.xota_cmc")])
def test_deck_names_the_cmfb_node_as_the_netlist_does(tmp_path, netlist, node):
    (tmp_path / "cells.spice").write_text(netlist)
    text = trim.deck_text("/run/header.spice", tmp_path / "cells.spice")
    assert f"v({node})" in text
    assert text.count("xota") == 1


def test_deck_carries_header_and_netlist(tmp_path):
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    text = trim.deck_text("/run/header.spice", tmp_path / "cells.spice")
    assert text.splitlines()[1] == ".include /run/header.spice"
    assert text.splitlines()[2] == f".include {tmp_path / 'cells.spice'}"
    assert text.rstrip().endswith(".end")
    assert text.count(".end\n") == 1
