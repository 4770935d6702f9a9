#!/usr/bin/env python3
# ============================================================
# logic_reset.py -- Icarus reset test of dsm_ctrl
# ============================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from dsm.icarus import ROOT, simulate  # noqa: E402

simulate("logic_reset", [ROOT / "rtl/dsm_ctrl.sv", ROOT / "benches/logic_reset.sv"], "unknown_outputs")
