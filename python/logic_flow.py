#!/usr/bin/env python3
# ============================================================
# logic_flow.py -- dsm_ctrl through the stock OpenROAD flow
# ============================================================

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_HOME = Path(os.environ["FLOW_HOME"])
LIB_HOME = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": LIB_HOME / "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": LIB_HOME / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


def run(command, log, env=None, cwd=None):
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd).returncode
    if status != 0:
        sys.exit(f"logic_flow: {command[0]} failed with status {status}, see {log}")
    return Path(log).read_text()


def figure(name, text, log):
    found = re.findall(rf"^{name} = (-?[0-9.]+)$", text, re.M)
    if len(found) != 1:
        sys.exit(f"logic_flow: no single {name} line in {log}")
    return float(found[0])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic_flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    orfs = work / "orfs"
    results = orfs / "results/sky130hd/dsm_ctrl/base"
    shutil.rmtree(orfs, ignore_errors=True)
    start = time.time()

    # ------------------------------------------------------------ stock flow
    make = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={ROOT}/flow/config.mk",
            f"WORK_HOME={orfs}", f"PROJECT_HOME={ROOT}", "NUM_CORES=2", "finish"]
    run(make, work / "flow.log")

    # ------------------------------------------------------------ routing violations
    metrics = orfs / "logs/sky130hd/dsm_ctrl/base/5_2_route.json"
    try:
        violations = int(json.loads(metrics.read_text())["detailedroute__route__drc_errors"])
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"logic_flow: no routing violation count in {metrics}: {error}")

    # ------------------------------------------------------------ timing, one corner a session
    setup, hold = [], []
    for corner, lib in CORNERS.items():
        env = dict(os.environ, DSM_ODB=str(results / "6_final.odb"), DSM_SPEF=str(results / "6_final.spef"),
                   DSM_LIB=str(lib), DSM_SDC_FILE=str(ROOT / "flow/constraint.sdc"))
        for needed in ("DSM_ODB", "DSM_SPEF"):
            if not Path(env[needed]).is_file():
                sys.exit(f"logic_flow: no {env[needed]}")
        log = work / f"timing_{corner}.log"
        text = run(["openroad", "-no_init", "-threads", "2", "-exit", str(ROOT / "flow/timing.tcl")], log, env=env)
        setup.append(figure("setup_slack_ns", text, log))
        hold.append(figure("hold_slack_ns", text, log))
        print(f"{corner}: setup {setup[-1]:.4f} ns, hold {hold[-1]:.4f} ns")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow time: wall {time.time() - start:.0f} s, cpu {usage.ru_utime + usage.ru_stime:.0f} s")
    print(f"drc_violations = {violations}")
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")


if __name__ == "__main__":
    main()
