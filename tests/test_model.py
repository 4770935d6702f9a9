# ============================================================
# test_model.py -- the real-number model and its runner
# ============================================================

from pathlib import Path

import numpy as np
import pytest

from dsm import model
from dsm.measure import triangular_mean
from dsm.spectrum import coherent_bin, sndr_db

IDEAL = Path(__file__).resolve().parent / "cases" / "model_ideal.params"


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


# ------------------------------------------------------------ known answers

def test_dc_input_gives_its_mean(binary, tmp_path):
    trace = model.run(binary, IDEAL, tmp_path, 320, dc=0.5)
    levels = 2.0 * trace.bits[32:288] - 1.0
    assert triangular_mean(levels) == pytest.approx(0.5, abs=0.005)


def test_negative_dc_gives_a_negative_mean(binary, tmp_path):
    trace = model.run(binary, IDEAL, tmp_path, 320, dc=-0.25)
    assert triangular_mean(2.0 * trace.bits[32:288] - 1.0) == pytest.approx(-0.25, abs=0.005)


def test_ideal_sine_is_shaped(binary, tmp_path):
    cycles = 8192
    tone = coherent_bin(cycles, model.CLOCK_HZ, 1000.0)
    trace = model.run(binary, IDEAL, tmp_path, 512 + cycles, amplitude=0.5,
                      tone_hz=tone * model.CLOCK_HZ / cycles)
    levels = 2.0 * trace.bits[512:] - 1.0
    assert sndr_db(levels, tone, noise_bins=(3, 16)) > 75
    assert np.abs(trace.x1[512:]).max() == pytest.approx(0.44, abs=0.03)


def test_reset_holds_the_states(binary, tmp_path):
    trace = model.run(binary, IDEAL, tmp_path, 40, dc=0.3)
    held = trace.rst == "1"
    assert held.sum() >= 8
    assert np.all(trace.x1[held] == 0)
    assert np.all(trace.x1[np.flatnonzero(held)[-1] + 1:] != 0)


# ------------------------------------------------------------ parameter files

def test_parameters_round_trip(tmp_path):
    values = model.read_parameters(IDEAL)
    path = tmp_path / "copy.params"
    model.write_parameters(values, path)
    assert model.read_parameters(path) == values


def test_missing_parameter_fails(tmp_path):
    values = model.read_parameters(IDEAL)
    del values["beta1"]
    with pytest.raises(model.ModelError):
        model.write_parameters(values, tmp_path / "short.params")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "garbled.params"
    path.write_text(IDEAL.read_text().replace("beta1", "beta 1"))
    with pytest.raises(model.ModelError):
        model.read_parameters(path)


def test_model_refuses_a_short_parameter_file(binary, tmp_path):
    path = tmp_path / "short.params"
    path.write_text("".join(line + "\n" for line in IDEAL.read_text().splitlines()[:-1]))
    with pytest.raises(model.ModelError):
        model.run(binary, path, tmp_path, 20)
