# ============================================================
# step_bench.py -- integrator step benches outside signoff
# ============================================================

import re
import subprocess
from pathlib import Path

from .measure import MeasurementError
from .settling import step_response
from .wrdata import read_table

ROOT = Path(__file__).resolve().parents[2]
BENCHES = {"int1_step": ("dsm_int1", "xint1", "x1"), "int2_step": ("dsm_int2", "xint2", "x2")}
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa", "set xtrtol=20"]


def deck_text(bench, header, netlist):
    """The bench deck behind the corner's header and the cells' netlist."""
    cell, instance, _ = BENCHES[bench]
    body = (ROOT / "benches" / f"{bench}.sp").read_text()

    # An extracted cell is flat, so ota1's nets inside it are xota_NAME.
    if re.search(rf"^\.subckt {cell} .*?\sxota_cmc\s.*?^\.ends", Path(netlist).read_text(), re.M | re.S | re.I):
        body = body.replace(f"{instance}.xota.", f"{instance}.xota_")

    lines = [line for line in body.splitlines()[1:] if line.strip().lower() != ".end"]
    return "\n".join([f"* {bench} for characterisation", f".include {header}", f".include {netlist}",
                      *lines, ".end", ""])


def table_step(path, state, vdd):
    positive, negative = f"v({state}p)", f"v({state}n)"
    table = read_table(path, ["time", positive, negative, "v(p2)"])
    return step_response(table["time"], table[positive] - table[negative], table["v(p2)"], vdd)


def run(bench, header, netlist, folder, vdd):
    """Runs one step bench in folder with a single ngspice thread and returns its Step."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    deck = folder / f"{bench}.sp"
    deck.write_text(deck_text(bench, header, netlist))
    log = folder / f"{bench}.log"
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0 or re.search(r"^\s*(error|fatal)\b|timestep too small", text, re.I | re.M):
        raise MeasurementError(f"{bench}: ngspice failed, see {log}")
    return table_step(folder / f"{bench}.txt", BENCHES[bench][2], vdd)
