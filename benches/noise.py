# ============================================================================
# noise.py    ENC estimate of the CSA from its .noise spectra
# ============================================================================
"""Usage: python3 benches/noise.py [WEIGHTS] [RUN_FOLDER]

Reads the output spectra and charge gains that csa_noise.sp wrote in the run
folder ($SIGNOFF_DIR by default) and prints enc20_e and enc160_e, the
equivalent noise charge in electrons rms of each mode. These are estimates
from .noise densities, not from a noise transient. The weights are those of
weights/reference.txt unless another weights file is given.
"""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import frames  # noqa: E402

ELECTRON = 1.602176634e-19
MODES = {20: 20e-9, 160: 160e-9}

# Points per period of the weight transfer on the linear part of the grid
POINTS_PER_PERIOD = 64

# Points per period of the longest lag between correlated samples
LAG_POINTS = 16

# The charge gain is read below this frequency, where Cf alone sets it
GAIN_BAND = 1e5
GAIN_FLATNESS = 0.01


class NoiseError(Exception):
    pass


def read_columns(path, columns=2):
    """Rows of a wrdata file with a header line of vector names."""
    path = pathlib.Path(path)
    if not path.exists():
        raise NoiseError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines()):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if number == 0:
                continue
            raise NoiseError(f"{path}: line {number + 1} is not numeric")
        if len(values) != columns:
            raise NoiseError(f"{path}: line {number + 1} has {len(values)} columns, not {columns}")
        rows.append(values)
    if len(rows) < 2:
        raise NoiseError(f"{path} holds fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path} holds a value that is not finite")
    return table


def read_spectrum_table(path, columns):
    """Rows of frequency, output noise density in V/rtHz and further columns, checked."""
    table = read_columns(path, columns)
    frequency, density = table[:, 0], table[:, 1]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError(f"{path}: frequencies must rise from above zero")
    if np.any(density <= 0):
        raise NoiseError(f"{path}: a noise density is zero or negative")
    return table


def read_spectrum(path):
    """Frequency and output noise density in V/rtHz, checked."""
    table = read_spectrum_table(path, 2)
    return table[:, 0], table[:, 1]


def read_gain(path):
    """Charge gain at x in V/C, from the low-frequency points of an .ac run."""
    table = read_columns(path)
    low = table[table[:, 0] <= GAIN_BAND, 1]
    if low.size < 2:
        raise NoiseError(f"{path}: fewer than two gain points below {GAIN_BAND:g} Hz")
    if np.any(low <= 0):
        raise NoiseError(f"{path}: a charge gain is zero or negative")
    if np.ptp(low) > GAIN_FLATNESS * np.median(low):
        raise NoiseError(f"{path}: the charge gain is not flat below {GAIN_BAND:g} Hz")
    return float(np.median(low))


def wf_peak(weights):
    """Largest magnitude of the partial sums of the weights."""
    return float(np.max(np.abs(frames.weighting_function(weights))))


def weight_transfer(weights, period, frequency):
    """|sum_k w_k exp(-j 2 pi f k T)|^2 of the sampled weights."""
    weights = np.asarray(weights, dtype=float)
    k = np.arange(1, weights.size + 1)
    phase = np.exp(-2j * np.pi * np.outer(frequency, k) * period)
    return np.abs(phase @ weights) ** 2


def grid(frequency, period):
    """The spectrum's own points, and a linear grid fine enough to follow the
    weight transfer, which repeats every 1/T."""
    step = 1.0 / (period * POINTS_PER_PERIOD)
    start = np.ceil(frequency[0] / step) * step
    linear = np.arange(start, frequency[-1], step)
    return np.union1d(frequency, linear)


def output_variance(frequency, density, weights, period):
    """Variance of the weighted sum of samples of x, in V^2."""
    fine = grid(frequency, period)
    spectrum = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(density ** 2)))
    return float(np.trapezoid(spectrum * weight_transfer(weights, period, fine), fine))


def sampled_sum_variance(frequency, densities, coefficients, times, low):
    """Variance in V^2 of sum_k c_k n_k(t_k), from low upwards.

    Row k of densities is the spectrum of n_k on the common frequencies. Every
    n_k is taken as one source through its own filter of flat phase, so n_k
    and n_l have the cross spectrum sqrt(S_k S_l), and
        var = int |sum_k c_k sqrt(S_k) exp(-j 2 pi f t_k)|^2 df.
    """
    frequency = np.asarray(frequency, dtype=float)
    densities = np.atleast_2d(np.asarray(densities, dtype=float))
    coefficients = np.asarray(coefficients, dtype=float)
    times = np.asarray(times, dtype=float)
    if densities.shape != (coefficients.size, frequency.size) or times.shape != coefficients.shape:
        raise NoiseError("one spectrum, coefficient and time is needed for every sample")
    if not frequency[0] <= low < frequency[-1]:
        raise NoiseError(f"the spectra span {frequency[0]:g} to {frequency[-1]:g} Hz "
                         f"and must start at or below {low:g} Hz")
    if np.any(densities <= 0):
        raise NoiseError("a noise density is zero or negative")

    points = [[low], frequency[frequency > low]]
    lag = np.ptp(times)
    if lag > 0:
        step = 1.0 / (LAG_POINTS * lag)
        points.append(np.arange(np.ceil(low / step) * step, frequency[-1], step))
    fine = np.unique(np.concatenate(points))

    amplitude = np.zeros(fine.size, dtype=complex)
    for row, coefficient, time in zip(densities, coefficients, times):
        if coefficient == 0:
            continue
        magnitude = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(row)))
        amplitude += coefficient * magnitude * np.exp(-2j * np.pi * fine * time)
    return float(np.trapezoid(np.abs(amplitude) ** 2, fine))


def enc_electrons(frequency, density, gain, weights, period):
    peak = wf_peak(weights)
    if peak == 0:
        raise NoiseError("the weights have no WF peak")
    variance = output_variance(frequency, density, weights, period)
    return np.sqrt(variance) / (gain * peak) / ELECTRON


def check_solver(folder):
    """The noise runs must not have used KLU, which breaks .noise."""
    log = pathlib.Path(folder) / "run.log"
    if not log.exists():
        raise NoiseError(f"{log} is missing, so the solver is unknown")
    text = log.read_text(errors="replace")
    if "Using KLU" in text:
        raise NoiseError("the noise runs used KLU")
    if "Using SPARSE" not in text:
        raise NoiseError("the log does not name Sparse 1.3 as the solver")


def figures(folder, weights):
    results = {}
    spectra = []
    for mode, period in MODES.items():
        frequency, density = read_spectrum(folder / f"noise{mode}.dat")
        spectra.append(density)
        gain = read_gain(folder / f"gain{mode}.dat")
        results[f"enc{mode}_e"] = enc_electrons(frequency, density, gain, weights, period)
        results[f"gain{mode}_uv_per_e"] = gain * ELECTRON * 1e6
    # The band limit must show in the 160 ns spectrum, else both files hold one run.
    if len(spectra[0]) == len(spectra[1]) and np.allclose(spectra[0], spectra[1]):
        raise NoiseError("the spectra of both modes are the same")
    return results


def main(argv):
    if len(argv) > 2 or any(arg.startswith("-") for arg in argv):
        print(__doc__, file=sys.stderr)
        return 2
    weights = frames.read_weights(argv[0] if argv else None)
    folder = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        check_solver(folder)
        results = figures(folder, weights)
    except NoiseError as error:
        print(f"noise.py: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        if not np.isfinite(value):
            print(f"noise.py: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
