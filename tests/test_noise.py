# ============================================================================
# test_noise.py    ENC estimate from output noise spectra
# ============================================================================
import numpy as np
import pytest

import frames
import noise

GAIN = 6.25e11
DENSITY = 50e-9


def write_table(path, header, rows):
    lines = [" ".join(header)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def flat_spectrum(top, points=200):
    frequency = np.logspace(3, np.log10(top), points)
    return frequency, np.full(points, DENSITY)


def write_run(folder, top=None, solver="Using SPARSE 1.3 as Direct Linear Solver"):
    for mode, period in noise.MODES.items():
        frequency, density = flat_spectrum(top or 64 / period)
        if mode == 160:
            density = density * 0.5
        write_table(folder / f"noise{mode}.dat", ["frequency", "onoise_spectrum"],
                    zip(frequency, density))
        gain_frequency = np.logspace(4, 6, 21)
        write_table(folder / f"gain{mode}.dat", ["frequency", "vq"],
                    zip(gain_frequency, np.full(21, GAIN)))
    (folder / "run.log").write_text(solver + "\n")


def quarter_band_variance(weights, period):
    """Closed form of the weighted variance for a density flat up to 1/(4T)."""
    weights = np.asarray(weights, dtype=float)
    k = np.arange(weights.size)
    lag = k[:, None] - k[None, :]
    kernel = np.where(lag == 0, 1.0 / (4 * period),
                      np.sin(np.pi * lag / 2) / (2 * np.pi * np.where(lag == 0, 1, lag) * period))
    return DENSITY ** 2 * float(weights @ kernel @ weights)


# known answers ----------------------------------------------------------------

def test_white_noise_closed_form():
    weights = frames.read_weights()
    period = 20e-9
    top = 64 / period
    frequency, density = flat_spectrum(top)
    # over whole periods of the transfer its mean is the sum of squared weights
    variance = DENSITY ** 2 * top * np.sum(weights.astype(float) ** 2)
    expected = np.sqrt(variance) / (GAIN * 447) / noise.ELECTRON
    result = noise.enc_electrons(frequency, density, GAIN, weights, period)
    assert result == pytest.approx(expected, rel=0.01)


def test_white_noise_scales_with_period():
    weights = frames.read_weights()
    fast = noise.enc_electrons(*flat_spectrum(64 / 20e-9), GAIN, weights, 20e-9)
    slow = noise.enc_electrons(*flat_spectrum(64 / 160e-9), GAIN, weights, 160e-9)
    assert fast / slow == pytest.approx(np.sqrt(8), rel=0.01)


def test_swapped_sign_changes_answer():
    period = 20e-9
    frequency, density = flat_spectrum(1 / (4 * period))
    reference = frames.read_weights()
    swapped = reference.copy()
    swapped[15] = -swapped[15]
    for weights in (reference, swapped):
        expected = np.sqrt(quarter_band_variance(weights, period)) / (
            GAIN * noise.wf_peak(weights)) / noise.ELECTRON
        result = noise.enc_electrons(frequency, density, GAIN, weights, period)
        assert result == pytest.approx(expected, rel=0.01)
    ratio = (noise.enc_electrons(frequency, density, GAIN, swapped, period)
             / noise.enc_electrons(frequency, density, GAIN, reference, period))
    assert abs(ratio - 1) > 0.1


def test_wf_peak_both_signs():
    rising = np.array([1, -4, 3] + [0] * 13)
    falling = np.array([4, -1, -3] + [0] * 13)
    assert noise.wf_peak(rising) == 3
    assert noise.wf_peak(falling) == 4
    assert noise.wf_peak(-rising) == 3
    assert noise.wf_peak(-falling) == 4


def test_run_folder(tmp_path):
    write_run(tmp_path)
    results = noise.figures(tmp_path, frames.read_weights())
    assert results["enc160_e"] < results["enc20_e"]
    assert results["gain20_uv_per_e"] == pytest.approx(0.1001, rel=0.01)
    assert noise.main([str(frames.ROOT / "weights" / "reference.txt"), str(tmp_path)]) == 0


# bad inputs -------------------------------------------------------------------

def test_missing_noise_file(tmp_path):
    write_run(tmp_path)
    (tmp_path / "noise20.dat").unlink()
    with pytest.raises(noise.NoiseError):
        noise.figures(tmp_path, frames.read_weights())
    assert noise.main([str(frames.ROOT / "weights" / "reference.txt"), str(tmp_path)]) == 1


@pytest.mark.parametrize("body", [
    "frequency onoise_spectrum\n1e3 5e-8\n2e3 nan\n",
    "frequency onoise_spectrum\n1e3 5e-8\n2e3 x\n",
    "frequency onoise_spectrum\n1e3 5e-8\n2e3\n",
    "frequency onoise_spectrum\n2e3 5e-8\n1e3 5e-8\n",
    "frequency onoise_spectrum\n1e3 5e-8\n2e3 0\n",
    "frequency onoise_spectrum\n",
])
def test_garbled_noise_file(tmp_path, body):
    path = tmp_path / "noise20.dat"
    path.write_text(body)
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(path)


def test_gain_not_flat(tmp_path):
    path = tmp_path / "gain20.dat"
    frequency = np.logspace(4, 6, 21)
    write_table(path, ["frequency", "vq"], zip(frequency, GAIN * frequency / 1e4))
    with pytest.raises(noise.NoiseError):
        noise.read_gain(path)


def test_identical_spectra_fail(tmp_path):
    write_run(tmp_path, top=1e9)
    (tmp_path / "noise160.dat").write_text((tmp_path / "noise20.dat").read_text())
    with pytest.raises(noise.NoiseError):
        noise.figures(tmp_path, frames.read_weights())


def test_solver_check(tmp_path):
    write_run(tmp_path, solver="Using KLU as Direct Linear Solver")
    with pytest.raises(noise.NoiseError):
        noise.check_solver(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(noise.NoiseError):
        noise.check_solver(tmp_path)
    write_run(tmp_path)
    noise.check_solver(tmp_path)
