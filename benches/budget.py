# ============================================================================
# budget.py    noise budget terms of the back end, in electrons
# ============================================================================
"""Usage: python3 benches/budget.py [RUN_FOLDER]

Reads the spectra and gains that noise_blocks.sp wrote in the run folder
($SIGNOFF_DIR by default) and prints the back-end terms of the 20 ns mode
noise budget in electrons rms at the CSA output, for the reference weights.
Every term is referred to the charge through the CSA gain and driver gain
simulated at the run's corner. The driver, OTA and buffer terms are estimates
from .noise densities; the kT/C terms and the leakage term are the closed
forms at the corner's temperature.
"""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import frames  # noqa: E402
import noise  # noqa: E402
import post  # noqa: E402

BOLTZMANN = 1.380649e-23
LEAKAGE = 100e-12
MODE = 20
PERIOD = 20e-9

# The pedestal frame just before a charge frame is subtracted from it, so
# noise much slower than the frame spacing cancels. For 1/f noise that
# subtraction, 2 sin^2(pi f T) per frame, passes the same variance as a sharp
# limit at exp(-gamma) / (2 pi T), about 200 kHz.
BASELINE_FREQUENCY = np.exp(-np.euler_gamma) / (2 * np.pi * frames.frame_cycles(MODE) * frames.CLOCK_PERIOD)

# The deck's capacitors must match the cells within this share.
CAPACITOR_TOLERANCE = 0.01
# Junctions of the bottom plates and of the switches on ip, on top of the
# units, as a share of a unit and of CF
UNIT_JUNCTION_SHARE = 0.15
FIXED_SHARE = 0.02


def capacitors():
    """Nominal Cf, Cu and CF of the cells."""
    return (post.cap_size("csa", "xcf"), post.cap_size("caparray", "xup0_0"),
            post.cap_size("caparray", "xcf_p"))


def output_per_electron(weights, charge_gain=None, driver_gain=1.0):
    """Differential output at the WF peak for one electron. Without a simulated
    charge gain at x, the nominal Cf stands in."""
    feedback, unit, integrator = capacitors()
    if charge_gain is None:
        charge_gain = 1.0 / feedback
    return noise.ELECTRON * charge_gain * driver_gain * noise.wf_peak(weights) * unit / integrator


def bottom_plate_enc(weights, kelvin, per_electron=None):
    """kT/C of the selected units of both arrays at each bottom-plate sampling."""
    _, unit, integrator = capacitors()
    variance = 2 * BOLTZMANN * kelvin * unit * np.sum(np.abs(weights)) / integrator ** 2
    return np.sqrt(variance) / (per_electron or output_per_electron(weights))


def reset_enc(weights, kelvin, per_electron=None):
    """kT/C left on both feedback capacitors when the integrator reset opens."""
    integrator = capacitors()[2]
    return np.sqrt(2 * BOLTZMANN * kelvin / integrator) / (per_electron or output_per_electron(weights))


def leakage_enc(weights):
    """Shot noise of the detector leakage through the WF plateaus."""
    plateaus = frames.weighting_function(weights)[1:-1] / noise.wf_peak(weights)
    return np.sqrt(LEAKAGE * PERIOD / noise.ELECTRON * np.sum(plateaus ** 2))


# ----------------------------------------------------------------------------
# OTA transfers and hold
# ----------------------------------------------------------------------------
# Transfer k ends at t_k and leaves |w_k| Cu v_k(t_k) on CF, with v_k the gate
# difference of the OTA in a transfer of code |w_k|. The sign of w_k only
# chooses which array reaches ip, and either way the units on ip and on in
# carry the same gate difference, so the OTA's noise enters with |w_k|. The
# hold output adds v_h(t_h), the OTA's output noise within the buffers' band:
#
#     y = sum_k a_k v_k(t_k) + v_h(t_h),    a_k = |w_k| Cu / CF
#
# Cycle k samples the variance a_k^2 int S_k df, and cycles k and l correlate
# through the spectrum as
#
#     R_kl = a_k a_l int sqrt(S_k S_l) cos(2 pi f (t_k - t_l)) df
#
# because every v is the OTA's input noise through a loop that is flat where
# its 1/f noise lies. The variance of y is the sum of R over every pair, the
# hold included, from BASELINE_FREQUENCY up. The 1/f part does not cancel in
# the zero-sum weights, and it adds coherently with the hold term.

def transfer_times():
    frame = frames.Frame(0.0, MODE)
    return np.array([frame.transfer_end(sample) for sample in range(1, frames.SAMPLES + 1)]), frame.end


def read_gate_spectra(folder, codes, frequency):
    """Gate spectrum of every code on the hold spectrum's frequencies, with the
    deck's input and feedback capacitance checked against the cells."""
    _, unit, integrator = capacitors()
    spectra, loads = {}, {}
    for code in codes:
        path = folder / f"ota_gate_{code}.dat"
        table = noise.read_spectrum_table(path, 4)
        if table.shape[0] != frequency.size or not np.allclose(table[:, 0], frequency, rtol=1e-6):
            raise noise.NoiseError(f"{path}: frequencies differ from ota_out.dat")
        load, feedback = table[:, 2], table[:, 3]
        if np.ptp(load) > 0 or np.ptp(feedback) > 0:
            raise noise.NoiseError(f"{path}: the capacitances change within the file")
        if abs(feedback[0] / integrator - 1) > CAPACITOR_TOLERANCE:
            raise noise.NoiseError(f"{path}: CF of {feedback[0]:.4g} F, the cell has {integrator:.4g} F")
        if not code * unit <= load[0] <= code * unit * (1 + UNIT_JUNCTION_SHARE) + FIXED_SHARE * integrator:
            raise noise.NoiseError(f"{path}: input of {load[0]:.4g} F does not hold {code} units")
        spectra[code], loads[code] = table[:, 1], load[0]
    if len(codes) >= 3:
        slope, offset = np.polyfit(list(loads), list(loads.values()), 1)
        residual = max(abs(loads[code] - slope * code - offset) for code in codes)
        if residual > 0.25 * unit:
            raise noise.NoiseError("the input capacitances of the codes do not lie on one line")
    return spectra


def ota_variances(folder, weights):
    """Output variances in V^2 of the transfers, of the hold and of both together."""
    _, unit, integrator = capacitors()
    frequency, hold = noise.read_spectrum(folder / "ota_out.dat")
    response = noise.read_columns(folder / "buffer_ac.dat")
    band = np.interp(frequency, response[:, 0], response[:, 1] / response[0, 1])
    hold = hold * band

    magnitudes = np.abs(np.asarray(weights, dtype=int))
    codes = sorted(set(magnitudes[magnitudes > 0].tolist()))
    spectra = read_gate_spectra(folder, codes, frequency)
    gates = np.array([spectra.get(code, hold) for code in magnitudes])
    coefficients = magnitudes * unit / integrator
    times, sample = transfer_times()

    transfers = noise.sampled_sum_variance(frequency, gates, coefficients, times, BASELINE_FREQUENCY)
    alone = noise.sampled_sum_variance(frequency, hold, [1.0], [sample], BASELINE_FREQUENCY)
    both = noise.sampled_sum_variance(frequency, np.vstack([gates, hold]),
                                      np.append(coefficients, 1.0), np.append(times, sample),
                                      BASELINE_FREQUENCY)
    return transfers, alone, both


# ----------------------------------------------------------------------------
# All terms
# ----------------------------------------------------------------------------

def figures(folder, weights, kelvin):
    noise.check_solver(folder)
    gains = noise.read_columns(folder / "gains.dat", columns=3)
    gain_driver = float(np.median(gains[:, 1]))
    gain_buffer = float(np.median(gains[:, 2]))
    if not 0.5 < gain_driver < 1.5 or not 0.5 < gain_buffer < 1.5:
        raise noise.NoiseError(f"unity-gain stages read {gain_driver:.3g} and {gain_buffer:.3g}")
    charge_gain = noise.read_gain(folder / "csa_gain.dat")
    nominal = 1.0 / capacitors()[0]
    if not 0.5 < charge_gain / nominal < 1.5:
        raise noise.NoiseError(f"the CSA charge gain reads {charge_gain:.4g} V/C against {nominal:.4g} nominal")
    per_electron = output_per_electron(weights, charge_gain, gain_driver)

    # The top plates carry the drivers' noise with the signal, so it enters
    # with the sign of each weight.
    _, unit, integrator = capacitors()
    terms = {"gain_uv_per_e": charge_gain * noise.ELECTRON * 1e6}
    instants = [frames.Frame(0.0, MODE).instant(sample) for sample in range(1, frames.SAMPLES + 1)]
    for name in ("driver_a", "driver_b"):
        frequency, density = noise.read_spectrum(folder / f"{name}.dat")
        rows = np.tile(density, (len(weights), 1))
        coefficients = np.asarray(weights, dtype=float) * unit / integrator
        variance = noise.sampled_sum_variance(frequency, rows, coefficients, instants, BASELINE_FREQUENCY)
        terms[f"enc_{name}_e"] = np.sqrt(variance) / per_electron
    transfers, hold, both = ota_variances(folder, weights)
    terms["enc_ota_transfer_e"] = np.sqrt(transfers) / per_electron
    terms["enc_ota_hold_e"] = np.sqrt(hold) / per_electron
    terms["enc_ota_e"] = np.sqrt(both) / per_electron

    frequency, density = noise.read_spectrum(folder / "buffer.dat")
    single = noise.sampled_sum_variance(frequency, density, [1.0], [0.0], BASELINE_FREQUENCY)
    terms["enc_buffers_e"] = np.sqrt(2 * single) / (gain_buffer * per_electron)
    terms["enc_bottom_plate_e"] = bottom_plate_enc(weights, kelvin, per_electron)
    terms["enc_reset_e"] = reset_enc(weights, kelvin, per_electron)
    terms["enc_leakage_e"] = leakage_enc(weights)
    terms["enc_drivers_e"] = np.hypot(terms["enc_driver_a_e"], terms["enc_driver_b_e"])
    parts = ("drivers", "bottom_plate", "ota", "reset", "buffers", "leakage")
    terms["enc_blocks_e"] = np.sqrt(sum(terms[f"enc_{part}_e"] ** 2 for part in parts))
    return terms


def main(argv):
    folder = pathlib.Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_TEMP" not in os.environ:
        raise noise.NoiseError("SIGNOFF_TEMP is not set")
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    for name, value in figures(folder, frames.read_weights(), kelvin).items():
        if not np.isfinite(value):
            raise noise.NoiseError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
