# ============================================================
# test_post.py -- bench post-processing on stand-in tables
# ============================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 488.28125e-9
VDD = 1.8


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def clock_and_bits(bits, points=40):
    # clk rises at 10 ns + k T; dout takes bit k 1 ns after rising edge k + 1
    count = len(bits)
    time = np.linspace(0, (count + 1) * PERIOD + 20e-9, (count + 1) * points + 1)
    phase = (time - 10e-9) % PERIOD
    clock = np.where((time >= 10e-9) & (phase < PERIOD / 2), VDD, 0.0)
    index = np.floor((time - 11e-9) / PERIOD).astype(int) - 1
    dout = np.where(index >= 0, VDD * np.asarray(bits)[np.clip(index, 0, count - 1)], 0.0)
    return time, clock, dout


def run(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "python" / script)], env=environment,
                          capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


# ------------------------------------------------------------ mod_dc

def mod_dc_table(time, clock, dout, x1=None, x2=None):
    x1 = np.zeros_like(time) if x1 is None else x1
    x2 = np.zeros_like(time) if x2 is None else x2
    return {"time": time, "v(clk)": clock, "v(dout)": dout, "v(xdut.x1p)": 0.9 + x1 / 2,
            "v(xdut.x1n)": 0.9 - x1 / 2, "v(xdut.x2p)": 0.9 + x2 / 2, "v(xdut.x2n)": 0.9 - x2 / 2}


def test_mod_dc_of_an_ideal_pattern_is_exact(tmp_path):
    time, clock, dout = clock_and_bits([1, 1, 1, 0] * 73)
    write_table(tmp_path / "mod_dc.txt", mod_dc_table(time, clock, dout))
    done = run("mod_dc_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["mean_error_pct"] == pytest.approx(0, abs=1e-3)
    # one -1 bit in every four over the 256 counted cycles
    assert figures(done.stdout)["minus_bits"] == 64


def test_mod_dc_peaks_count_only_the_measured_cycles(tmp_path):
    # x1 peaks at -0.4 V and x2 at +0.25 V inside the window; a 1 V start-up
    # spike before cycle 32 is left out
    time, clock, dout = clock_and_bits([1, 1, 1, 0] * 73)
    x1 = -0.4 * np.abs(np.sin(2 * np.pi * time / (8 * PERIOD)))
    x2 = 0.25 * np.abs(np.sin(2 * np.pi * time / (8 * PERIOD)))
    x1[time < 10 * PERIOD] = 1.0
    write_table(tmp_path / "mod_dc.txt", mod_dc_table(time, clock, dout, x1, x2))
    values = figures(run("mod_dc_post.py", tmp_path).stdout)
    assert values["x1_peak_v"] == pytest.approx(0.4, abs=0.002)
    assert values["x2_peak_v"] == pytest.approx(0.25, abs=0.002)


def test_mod_dc_of_an_inverted_pattern_is_two_hundred(tmp_path):
    time, clock, dout = clock_and_bits([0, 0, 0, 1] * 73)
    write_table(tmp_path / "mod_dc.txt", mod_dc_table(time, clock, dout))
    values = figures(run("mod_dc_post.py", tmp_path).stdout)
    assert values["mean_error_pct"] == pytest.approx(200, abs=1e-3)
    assert values["minus_bits"] == 192


def test_mod_dc_fails_on_missing_or_garbled_output(tmp_path):
    done = run("mod_dc_post.py", tmp_path)
    assert done.returncode != 0 and "no such simulation output" in done.stderr
    (tmp_path / "mod_dc.txt").write_text(" time v(clk) v(dout)\n 0 0 0\n 1e-9 garbage 0\n 2e-9 0 0\n")
    done = run("mod_dc_post.py", tmp_path)
    assert done.returncode != 0 and "mean_error_pct" not in done.stdout
    time, clock, dout = clock_and_bits([1, 1, 1, 0] * 20)
    write_table(tmp_path / "mod_dc.txt", mod_dc_table(time, clock, dout))
    done = run("mod_dc_post.py", tmp_path)
    assert done.returncode != 0 and "fewer than" in done.stderr


# ------------------------------------------------------------ mod_startup

def startup_table(path, bits, output_cm=0.9, settle_at=10e-6, refn=0.4):
    time, clock, dout = clock_and_bits(bits)
    ramp = np.clip((time - 5e-6) / (settle_at - 5e-6), 0, 1)
    columns = {"time": time, "v(clk)": clock, "v(dout)": dout, "v(xdut.p1)": clock}
    common = refn + 0.9 - VDD / 2
    for node, level in (("x1p", output_cm), ("x1n", output_cm), ("x2p", output_cm), ("x2n", output_cm),
                        ("xint1.vgp", common), ("xint1.vgn", common), ("xint2.vgp", 0.0), ("xint2.vgn", 0.0)):
        columns[f"v(xdut.{node})"] = level + 0.3 * (1 - ramp)
    write_table(path, columns)


def test_startup_counts_cycles_to_the_settled_state(tmp_path):
    startup_table(tmp_path / "mod_startup.txt", [1, 1, 1, 0] * 24)
    done = run("mod_startup_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    # the common modes come within 10 mV at 9.8 us, about ten p1 falls after 5 us
    assert 9 <= figures(done.stdout)["settle_cycles"] <= 11


def test_startup_stuck_at_a_rail_reads_the_run_length(tmp_path):
    startup_table(tmp_path / "mod_startup.txt", [1] * 96)
    values = figures(run("mod_startup_post.py", tmp_path).stdout)
    assert values["y_mean_last64"] == pytest.approx(1)
    assert values["settle_cycles"] >= 80
    startup_table(tmp_path / "mod_startup.txt", [1, 1, 1, 0] * 24, output_cm=1.5)
    assert figures(run("mod_startup_post.py", tmp_path).stdout)["settle_cycles"] >= 80


def test_startup_at_the_old_virtual_ground_reads_the_run_length(tmp_path):
    # ota1's inputs settled at 0.9 V - vdd/2, as with top plates reset to vss
    startup_table(tmp_path / "mod_startup.txt", [1, 1, 1, 0] * 24, refn=0.0)
    assert figures(run("mod_startup_post.py", tmp_path).stdout)["settle_cycles"] >= 80


def test_startup_fails_on_a_missing_column(tmp_path):
    time, clock, dout = clock_and_bits([1, 1, 1, 0] * 24)
    write_table(tmp_path / "mod_startup.txt", {"time": time, "v(clk)": clock, "v(dout)": dout})
    done = run("mod_startup_post.py", tmp_path)
    assert done.returncode != 0 and "no column" in done.stderr
