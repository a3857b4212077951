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


# sampled sums with their own spectra -------------------------------------------

BOLTZMANN = 1.380649e-23


def sample_times(period=20e-9):
    return period * np.arange(1, 17)


def one_over_f_variance(level, coefficients, times, low, high):
    """Closed form of int level/f |sum c_k exp(-j 2 pi f t_k)|^2 df from low to high."""
    from scipy.special import sici
    coefficients = np.asarray(coefficients, dtype=float)
    lag = np.abs(np.subtract.outer(times, times))
    kernel = np.full(lag.shape, np.log(high / low))
    off = lag > 0
    kernel[off] = sici(2 * np.pi * high * lag[off])[1] - sici(2 * np.pi * low * lag[off])[1]
    return level * float(coefficients @ kernel @ coefficients)


def one_over_f(level, low=1e3, high=3.2e9, points=600):
    frequency = np.logspace(np.log10(low), np.log10(high), points)
    return frequency, np.sqrt(level / frequency)


def test_white_sum_ignores_signs():
    weights = frames.read_weights().astype(float)
    top = 64 / 20e-9
    frequency, density = flat_spectrum(top)
    expected = DENSITY ** 2 * top * np.sum(weights ** 2)
    for coefficients in (weights, np.abs(weights)):
        rows = np.tile(density, (16, 1))
        result = noise.sampled_sum_variance(frequency, rows, coefficients, sample_times(), frequency[0])
        assert result == pytest.approx(expected, rel=0.005)


def test_one_over_f_sum_magnitudes_against_signs():
    weights = frames.read_weights().astype(float)
    level = 1e-10
    frequency, density = one_over_f(level)
    rows = np.tile(density, (16, 1))
    low, high = 2e5, frequency[-1]
    results = {}
    for name, coefficients in (("signed", weights), ("magnitude", np.abs(weights))):
        expected = one_over_f_variance(level, coefficients, sample_times(), low, high)
        results[name] = noise.sampled_sum_variance(frequency, rows, coefficients, sample_times(), low)
        assert results[name] == pytest.approx(expected, rel=0.01)
    # the zero sum cancels the 1/f noise of signed samples only
    assert results["magnitude"] > 1.5 * results["signed"]


def test_correlated_samples_known_answer():
    # RC noise at tau = T: exp(-|t_k - t_l| / tau) between samples
    resistance, capacitance = 20e3, 1e-12
    tau = resistance * capacitance
    frequency = np.logspace(3, 10, 700)
    density = np.sqrt(4 * BOLTZMANN * 300 * resistance / (1 + (2 * np.pi * frequency * tau) ** 2))
    times = sample_times()
    weights = frames.read_weights().astype(float)
    lag = np.abs(np.subtract.outer(times, times))
    for coefficients in (weights, np.abs(weights)):
        expected = BOLTZMANN * 300 / capacitance * coefficients @ np.exp(-lag / tau) @ coefficients
        result = noise.sampled_sum_variance(frequency, np.tile(density, (16, 1)), coefficients, times,
                                            frequency[0])
        assert result == pytest.approx(expected, rel=0.005)


def test_sampled_sum_matches_weight_transfer():
    weights = frames.read_weights()
    frequency, density = one_over_f(1e-10)
    density = np.hypot(density, DENSITY)
    signed = noise.sampled_sum_variance(frequency, np.tile(density, (16, 1)), weights, sample_times(),
                                        frequency[0])
    assert signed == pytest.approx(noise.output_variance(frequency, density, weights, 20e-9), rel=0.005)


def test_coherent_and_independent_terms():
    # two equal white terms add as amplitudes at one instant and as powers far apart
    frequency, density = flat_spectrum(64 / 20e-9)
    rows = np.tile(density, (2, 1))
    single = noise.sampled_sum_variance(frequency, density, [1.0], [0.0], frequency[0])
    together = noise.sampled_sum_variance(frequency, rows, [1.0, 1.0], [0.0, 0.0], frequency[0])
    apart = noise.sampled_sum_variance(frequency, rows, [1.0, 1.0], [0.0, 20e-9], frequency[0])
    assert together == pytest.approx(4 * single, rel=1e-6)
    assert apart == pytest.approx(2 * single, rel=0.01)


def test_own_spectrum_for_each_sample():
    frequency, density = flat_spectrum(64 / 20e-9)
    rows = np.vstack([density, 2 * density])
    single = noise.sampled_sum_variance(frequency, density, [1.0], [0.0], frequency[0])
    result = noise.sampled_sum_variance(frequency, rows, [1.0, 1.0], [0.0, 20e-9], frequency[0])
    assert result == pytest.approx(5 * single, rel=0.01)


@pytest.mark.parametrize("low", [5e2, 2e9])
def test_sampled_sum_outside_the_spectrum_fails(low):
    frequency, density = flat_spectrum(1e9)
    with pytest.raises(noise.NoiseError):
        noise.sampled_sum_variance(frequency, density, [1.0], [0.0], low)


def test_sampled_sum_shapes_fail():
    frequency, density = flat_spectrum(1e9)
    with pytest.raises(noise.NoiseError):
        noise.sampled_sum_variance(frequency, np.tile(density, (3, 1)), [1.0, 1.0], [0.0, 1e-8], 1e3)
    with pytest.raises(noise.NoiseError):
        noise.sampled_sum_variance(frequency, np.tile(density, (2, 1)), [1.0, 1.0], [0.0], 1e3)
    with pytest.raises(noise.NoiseError):
        noise.sampled_sum_variance(frequency, -density, [1.0], [0.0], 1e3)
