# ============================================================================
# test_budget.py    closed-form terms of the noise budget
# ============================================================================
import numpy as np
import pytest

import budget
import frames
import noise
import test_noise


def test_bottom_plate_known_answer():
    weights = frames.read_weights()
    # 2 kT Cu sum|w| / CF^2 at 300 K, over the output of one electron
    kt = budget.BOLTZMANN * 300.0
    feedback, unit, integrator = 1.6013e-12, 20.016e-15, 4403.75e-15
    volts = np.sqrt(2 * kt * unit * 894 / integrator ** 2)
    per_electron = noise.ELECTRON * 447 * unit / (integrator * feedback)
    assert budget.bottom_plate_enc(weights, 300.0) == pytest.approx(volts / per_electron, rel=0.005)
    assert budget.bottom_plate_enc(weights, 1200.0) == pytest.approx(2 * volts / per_electron, rel=0.005)


def test_reset_known_answer():
    weights = frames.read_weights()
    volts = np.sqrt(2 * budget.BOLTZMANN * 300.0 / 4403.75e-15)
    per_electron = noise.ELECTRON * 447 * 20.016e-15 / (4403.75e-15 * 1.6013e-12)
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


# run folders of noise_blocks ---------------------------------------------------

TOP = 64 / 20e-9
NOMINAL_GAIN = 1 / 1.6013e-12
LEVEL = 1e-12


def write_table(path, header, columns):
    rows = [" ".join(header)]
    rows += [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def write_run(folder, gate=lambda code, frequency: np.full(frequency.size, 10e-9),
              hold=lambda frequency: np.full(frequency.size, 1e-12), gain=NOMINAL_GAIN,
              start=1e3, codes=range(1, 64)):
    _, unit, integrator = budget.capacitors()
    frequency = np.logspace(np.log10(start), np.log10(TOP), 600)
    flat = np.full(frequency.size, 5e-9)
    (folder / "run.log").write_text("Using SPARSE 1.3 as Direct Linear Solver\n")
    write_table(folder / "gains.dat", ["frequency", "gain_a", "gain_b"],
                [np.logspace(5, 7, 21), np.full(21, 0.99), np.full(21, 1.0)])
    write_table(folder / "csa_gain.dat", ["frequency", "vq"], [np.logspace(4, 6, 21), np.full(21, gain)])
    write_table(folder / "buffer_ac.dat", ["frequency", "buffer_gain"], [frequency, np.ones(frequency.size)])
    for name in ("driver_a", "driver_b", "buffer"):
        write_table(folder / f"{name}.dat", ["frequency", "onoise_spectrum"], [frequency, flat])
    write_table(folder / "ota_out.dat", ["frequency", "onoise_spectrum"], [frequency, hold(frequency)])
    for code in codes:
        load = np.full(frequency.size, code * 1.07 * unit + 45e-15)
        write_table(folder / f"ota_gate_{code}.dat", ["frequency", "onoise_spectrum", "input", "feedback"],
                    [frequency, gate(code, frequency), load, np.full(frequency.size, integrator)])
    return frequency


def per_electron(weights, gain=NOMINAL_GAIN):
    return budget.output_per_electron(weights, gain, 0.99)


def test_baseline_frequency():
    # exp(-gamma) / (2 pi x 44 cycles of 10 ns)
    assert budget.BASELINE_FREQUENCY == pytest.approx(203.1e3, rel=0.001)


def test_ota_white_with_own_spectra(tmp_path):
    weights = frames.read_weights()
    write_run(tmp_path, gate=lambda code, frequency: np.full(frequency.size, 1e-9 * code))
    _, unit, integrator = budget.capacitors()
    coefficients = np.abs(weights) * unit / integrator
    variance = np.sum((coefficients * 1e-9 * np.abs(weights)) ** 2) * (TOP - budget.BASELINE_FREQUENCY)
    terms = budget.figures(tmp_path, weights, 300.0)
    assert terms["enc_ota_transfer_e"] == pytest.approx(np.sqrt(variance) / per_electron(weights), rel=0.005)


def test_ota_one_over_f_through_magnitudes(tmp_path):
    weights = frames.read_weights()
    write_run(tmp_path, gate=lambda code, frequency: np.sqrt(LEVEL / frequency))
    _, unit, integrator = budget.capacitors()
    times, _ = budget.transfer_times()
    terms = budget.figures(tmp_path, weights, 300.0)
    expected = {}
    for name, signs in (("magnitude", np.abs(weights)), ("signed", weights)):
        variance = test_noise.one_over_f_variance(LEVEL, signs * unit / integrator, times,
                                                  budget.BASELINE_FREQUENCY, TOP)
        expected[name] = np.sqrt(variance) / per_electron(weights)
    assert terms["enc_ota_transfer_e"] == pytest.approx(expected["magnitude"], rel=0.01)
    assert abs(terms["enc_ota_transfer_e"] / expected["signed"] - 1) > 0.2


def test_ota_hold_adds_coherently(tmp_path):
    weights = frames.read_weights()
    write_run(tmp_path, gate=lambda code, frequency: np.sqrt(LEVEL / frequency),
              hold=lambda frequency: np.sqrt(LEVEL / frequency))
    _, unit, integrator = budget.capacitors()
    times, sample = budget.transfer_times()
    coefficients = np.append(np.abs(weights) * unit / integrator, 1.0)
    variance = test_noise.one_over_f_variance(LEVEL, coefficients, np.append(times, sample),
                                              budget.BASELINE_FREQUENCY, TOP)
    terms = budget.figures(tmp_path, weights, 300.0)
    assert terms["enc_ota_e"] == pytest.approx(np.sqrt(variance) / per_electron(weights), rel=0.01)
    assert terms["enc_ota_e"] > 1.05 * np.hypot(terms["enc_ota_transfer_e"], terms["enc_ota_hold_e"])


def test_simulated_charge_gain(tmp_path):
    weights = frames.read_weights()
    write_run(tmp_path)
    nominal = budget.figures(tmp_path, weights, 300.0)
    write_run(tmp_path, gain=1.078 * NOMINAL_GAIN)
    fast = budget.figures(tmp_path, weights, 300.0)
    assert fast["gain_uv_per_e"] == pytest.approx(1.078 * noise.ELECTRON * NOMINAL_GAIN * 1e6, rel=1e-6)
    for name in ("driver_a", "driver_b", "ota", "buffers", "bottom_plate", "reset"):
        assert fast[f"enc_{name}_e"] == pytest.approx(nominal[f"enc_{name}_e"] / 1.078, rel=1e-6)
    assert fast["enc_leakage_e"] == pytest.approx(nominal["enc_leakage_e"], rel=1e-9)


def test_drivers_keep_the_signs(tmp_path):
    weights = frames.read_weights()
    frequency = write_run(tmp_path)
    _, unit, integrator = budget.capacitors()
    times = [frames.Frame(0.0, 20).instant(sample) for sample in range(1, 17)]
    variance = noise.sampled_sum_variance(frequency, np.tile(np.full(frequency.size, 5e-9), (16, 1)),
                                          weights * unit / integrator, times, budget.BASELINE_FREQUENCY)
    terms = budget.figures(tmp_path, weights, 300.0)
    assert terms["enc_driver_a_e"] == pytest.approx(np.sqrt(variance) / per_electron(weights), rel=1e-6)


# bad run folders ---------------------------------------------------------------

def test_missing_code_fails(tmp_path):
    write_run(tmp_path, codes=[41, 48, 53, 57, 60, 62])
    with pytest.raises(noise.NoiseError, match="ota_gate_63"):
        budget.figures(tmp_path, frames.read_weights(), 300.0)


def test_missing_charge_gain_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "csa_gain.dat").unlink()
    with pytest.raises(noise.NoiseError, match="csa_gain"):
        budget.figures(tmp_path, frames.read_weights(), 300.0)


def test_charge_gain_far_off_fails(tmp_path):
    write_run(tmp_path, gain=0.3 * NOMINAL_GAIN)
    with pytest.raises(noise.NoiseError):
        budget.figures(tmp_path, frames.read_weights(), 300.0)


def test_spectrum_above_the_baseline_limit_fails(tmp_path):
    write_run(tmp_path, start=1e6)
    with pytest.raises(noise.NoiseError, match="must start"):
        budget.figures(tmp_path, frames.read_weights(), 300.0)


def test_garbled_code_file_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "ota_gate_53.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:5] + [" ".join(lines[5].split()[:2])] + lines[6:]) + "\n")
    with pytest.raises(noise.NoiseError, match="ota_gate_53"):
        budget.figures(tmp_path, frames.read_weights(), 300.0)


@pytest.mark.parametrize("column, scale", [(3, 1.05), (2, 41 / 53)])
def test_wrong_capacitance_in_code_file_fails(tmp_path, column, scale):
    write_run(tmp_path)
    path = tmp_path / "ota_gate_53.dat"
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = f"{float(row[column]) * scale:.10e}"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(noise.NoiseError):
        budget.figures(tmp_path, frames.read_weights(), 300.0)
