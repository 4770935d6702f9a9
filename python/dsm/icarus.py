# ============================================================
# icarus.py -- compile and run one Icarus testbench
# ============================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def work_folder(bench):
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / bench).resolve()
    work.mkdir(parents=True, exist_ok=True)
    return work


def run(command, log):
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT).returncode
    text = Path(log).read_text()
    if status != 0:
        sys.exit(f"{Path(command[0]).name} failed with status {status}:\n{text}")
    return text


def simulate(bench, sources, figure, plusargs=()):
    """Compile and run the bench, print its output and return the figure it prints."""
    work = work_folder(bench)
    image = work / f"{bench}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, sources)], work / "compile.log")
    text = run(["vvp", "-n", str(image), *plusargs], work / "run.log")
    print(text, end="")

    # A bench that stops early prints no figure, which fails the run as well.
    found = re.findall(rf"^{figure} = (\d+)$", text, re.M)
    if len(found) != 1:
        sys.exit(f"{bench}: no single '{figure} = N' line in {work / 'run.log'}")
    return int(found[0])
