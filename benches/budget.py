# ============================================================================
# budget.py    noise budget terms of the back end, in electrons
# ============================================================================
"""Usage: python3 benches/budget.py [RUN_FOLDER]

Reads the spectra that noise_blocks.sp wrote in the run folder ($SIGNOFF_DIR
by default) and prints the back-end terms of the 20 ns mode noise budget in
electrons rms at the CSA output, for the reference weights. The driver and
buffer terms are estimates from .noise densities; the kT/C terms and the
leakage term are the closed forms at the corner's temperature.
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
PERIOD = 20e-9


def capacitors():
    """Nominal Cf, Cu and CF of the cells."""
    return (post.cap_size("csa", "xcf"), post.cap_size("caparray", "xup0_0"),
            post.cap_size("caparray", "xcf_p"))


def output_per_electron(weights):
    """Differential output at the WF peak for one electron, nominal capacitors."""
    feedback, unit, integrator = capacitors()
    return noise.ELECTRON * noise.wf_peak(weights) * unit / (integrator * feedback)


def sampled_enc(variance, gain, weights):
    """A noise sampled at every instant on the front-end side, referred to x."""
    feedback = capacitors()[0]
    return np.sqrt(variance) / (gain * noise.wf_peak(weights) * noise.ELECTRON / feedback)


def bottom_plate_enc(weights, kelvin):
    """kT/C of the selected units of both arrays at each bottom-plate sampling."""
    _, unit, integrator = capacitors()
    variance = 2 * BOLTZMANN * kelvin * unit * np.sum(np.abs(weights)) / integrator ** 2
    return np.sqrt(variance) / output_per_electron(weights)


def reset_enc(weights, kelvin):
    """kT/C left on both feedback capacitors when the integrator reset opens."""
    integrator = capacitors()[2]
    return np.sqrt(2 * BOLTZMANN * kelvin / integrator) / output_per_electron(weights)


def leakage_enc(weights):
    """Shot noise of the detector leakage through the WF plateaus."""
    plateaus = frames.weighting_function(weights)[1:-1] / noise.wf_peak(weights)
    return np.sqrt(LEAKAGE * PERIOD / noise.ELECTRON * np.sum(plateaus ** 2))


def figures(folder, weights, kelvin):
    noise.check_solver(folder)
    gains = noise.read_columns(folder / "gains.dat", columns=3)
    gain_driver = float(np.median(gains[:, 1]))
    gain_buffer = float(np.median(gains[:, 2]))
    if not 0.5 < gain_driver < 1.5 or not 0.5 < gain_buffer < 1.5:
        raise noise.NoiseError(f"unity-gain stages read {gain_driver:.3g} and {gain_buffer:.3g}")

    terms = {}
    for name in ("driver_a", "driver_b"):
        frequency, density = noise.read_spectrum(folder / f"{name}.dat")
        variance = noise.output_variance(frequency, density, weights, PERIOD)
        terms[f"enc_{name}_e"] = sampled_enc(variance, gain_driver, weights)
    # Every transfer leaves the OTA's gate noise on the selected units, and
    # the hold output carries its output noise through the buffers' band.
    frequency, density = noise.read_spectrum(folder / "ota_gate.dat")
    variance = noise.output_variance(frequency, density, weights, PERIOD)
    terms["enc_ota_transfer_e"] = sampled_enc(variance, 1.0, weights)
    frequency, density = noise.read_spectrum(folder / "ota_out.dat")
    response = noise.read_columns(folder / "buffer_ac.dat")
    band = np.interp(frequency, response[:, 0], response[:, 1] / response[0, 1])
    hold = np.trapezoid((density * band) ** 2, frequency)
    terms["enc_ota_hold_e"] = np.sqrt(hold) / output_per_electron(weights)
    terms["enc_ota_e"] = np.hypot(terms["enc_ota_transfer_e"], terms["enc_ota_hold_e"])

    frequency, density = noise.read_spectrum(folder / "buffer.dat")
    single = np.trapezoid(density ** 2, frequency)
    terms["enc_buffers_e"] = np.sqrt(2 * single) / (gain_buffer * output_per_electron(weights))
    terms["enc_bottom_plate_e"] = bottom_plate_enc(weights, kelvin)
    terms["enc_reset_e"] = reset_enc(weights, kelvin)
    terms["enc_leakage_e"] = leakage_enc(weights)
    terms["enc_drivers_e"] = np.hypot(terms["enc_driver_a_e"], terms["enc_driver_b_e"])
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
