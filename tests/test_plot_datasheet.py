# ============================================================
# test_plot_datasheet.py -- datasheet plots of a small run folder
# ============================================================

import subprocess
import sys
from pathlib import Path

PLOT = Path(__file__).resolve().parents[1] / "python" / "plot_datasheet.py"


def make_run(folder):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    rows = ["row,where,value,unit,netlist"]
    for corner, gain, margin in (("tt", 69.7, 88.6), ("ss_hot", 70.2, 94.0), ("ff_cold", 66.8, 84.0)):
        rows += [f"ota1_gain,{corner},{gain},dB,extracted", f"ota1_pm,{corner},{margin},deg,extracted"]
    (spec / "values.csv").write_text("\n".join(rows) + "\n")
    log = spec / "int2_ac" / "ss_cold" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("gain_db = 78.5\npm_deg = 88.0\n")
    for sample in range(1, 5):
        trim = spec / "trim" / f"tt_sample_{sample}" / "command.log"
        trim.parent.mkdir(parents=True)
        trim.write_text(f"trim_code = 14\nuntrimmed_offset_mv = {sample - 2.5:.4f}\ntrimmed_offset_mv = 0.{sample}\n")


def run(*arguments):
    return subprocess.run([sys.executable, str(PLOT), *map(str, arguments)], capture_output=True, text=True)


def test_plots_are_drawn(tmp_path):
    make_run(tmp_path / "dsm")
    result = run(tmp_path / "dsm", "--out", tmp_path / "out")
    assert result.returncode == 0, result.stderr
    assert "4 trim samples" in result.stdout
    assert "ota2 gain: no figure at tt, ss_hot, ff_cold" in result.stdout
    for name in ("opamps.png", "trim.png"):
        assert (tmp_path / "out" / name).stat().st_size > 1000


def test_empty_folder_fails(tmp_path):
    (tmp_path / "dsm").mkdir()
    result = run(tmp_path / "dsm", "--out", tmp_path / "out")
    assert result.returncode != 0
    assert "no op-amp or trim figures" in result.stderr


def test_missing_folder_fails(tmp_path):
    assert run(tmp_path / "absent", "--out", tmp_path / "out").returncode != 0
