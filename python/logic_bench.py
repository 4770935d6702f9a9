#!/usr/bin/env python3
# ============================================================
# logic_bench.py -- self-checking bench of dsm_ctrl
# ============================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from dsm.icarus import ROOT, simulate  # noqa: E402

SOURCES = [ROOT / "model/dsm_model.sv", ROOT / "rtl/dsm_ctrl.sv", ROOT / "benches/logic_bench.sv"]
PARAMETERS = ROOT / "tests/cases/model_ideal.params"

simulate("logic_bench", SOURCES, "failures", [f"+model_params={PARAMETERS}"])
