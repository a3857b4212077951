# ============================================================================
# test_budget.py    closed-form terms of the noise budget
# ============================================================================
import numpy as np
import pytest

import budget
import frames
import noise


def test_bottom_plate_known_answer():
    weights = frames.read_weights()
    # 2 kT Cu sum|w| / CF^2 at 300 K, over the output of one electron
    kt = budget.BOLTZMANN * 300.0
    feedback, unit, integrator = 1.6013e-12, 20.016e-15, 5043.97e-15
    volts = np.sqrt(2 * kt * unit * 894 / integrator ** 2)
    per_electron = noise.ELECTRON * 447 * unit / (integrator * feedback)
    assert budget.bottom_plate_enc(weights, 300.0) == pytest.approx(volts / per_electron, rel=0.005)
    assert budget.bottom_plate_enc(weights, 1200.0) == pytest.approx(2 * volts / per_electron, rel=0.005)


def test_reset_known_answer():
    weights = frames.read_weights()
    volts = np.sqrt(2 * budget.BOLTZMANN * 300.0 / 5043.97e-15)
    per_electron = noise.ELECTRON * 447 * 20.016e-15 / (5043.97e-15 * 1.6013e-12)
    assert budget.reset_enc(weights, 300.0) == pytest.approx(volts / per_electron, rel=0.005)


def test_leakage_known_answer():
    weights = [-1] * 8 + [1] * 8
    # plateaus 1..8..1 over a peak of 8: sum of squares 344 / 64
    expected = np.sqrt(100e-12 * 20e-9 / noise.ELECTRON * 344 / 64)
    assert budget.leakage_enc(weights) == pytest.approx(expected, rel=1e-6)


def test_missing_spectrum_fails(tmp_path):
    (tmp_path / "run.log").write_text("Using SPARSE 1.3 as Direct Linear Solver\n")
    (tmp_path / "gains.dat").write_text("frequency gain_a gain_b\n1e5 0.99 1.0\n1e6 0.99 1.0\n")
    with pytest.raises(noise.NoiseError):
        budget.figures(tmp_path, frames.read_weights(), 300.0)


def test_gain_far_from_unity_fails(tmp_path):
    (tmp_path / "run.log").write_text("Using SPARSE 1.3 as Direct Linear Solver\n")
    (tmp_path / "gains.dat").write_text("frequency gain_a gain_b\n1e5 0.49 1.0\n1e6 0.49 1.0\n")
    with pytest.raises(noise.NoiseError):
        budget.figures(tmp_path, frames.read_weights(), 300.0)
