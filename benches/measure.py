# ============================================================================
# measure.py    figures of the channel benches from waveform data
# ============================================================================
import numpy as np

from frames import CLOCK_PERIOD, PULSE_WIDTH, SAMPLES


class MeasureError(Exception):
    pass


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no wrdata header")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1] if data.size else 0} columns for {len(header)} names")
    table = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in ("time",) + tuple(columns) if name.lower() not in table]
    if missing:
        raise MeasureError(f"{path}: missing vectors {missing}")
    return table


def check_window(time, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the data")


def window_mean(time, value, start, stop):
    """Mean of a smooth waveform over a time window, from 201 points
    interpolated across it. Currents with narrow spikes take mean_current."""
    check_window(time, start, stop)
    grid = np.linspace(start, stop, 201)
    return float(np.mean(np.interp(grid, time, value)))


def hold_output(time, differential, valid, frame, vddd):
    """Output of a frame, averaged over its hold, which VALID must mark."""
    start = frame.hold + 1.5 * CLOCK_PERIOD
    stop = frame.end - 0.3 * CLOCK_PERIOD
    if window_mean(time, valid, start, stop) < 0.9 * vddd:
        raise MeasureError(f"VALID is not high through the hold of frame '{frame.label}'")
    return window_mean(time, differential, start, stop)


def gain_error_pct(output, pedestal, charge, nominal_gain):
    """Signed gain error of a baseline-subtracted output against a nominal gain (V/C)."""
    if charge == 0 or nominal_gain == 0:
        raise MeasureError("gain error needs a charge and a nominal gain")
    return 100.0 * ((output - pedestal) / (charge * nominal_gain) - 1.0)


def worst_abs(values):
    """Largest magnitude of a list of signed figures."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    return max(abs(value) for value in values)


def inl_pct(charges, outputs, full_scale):
    """Largest deviation from the best-fit line, in % of the fitted full-scale output."""
    charges = np.asarray(charges, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if charges.size < 3 or charges.size != outputs.size:
        raise MeasureError("INL needs three or more charges, each with an output")
    slope, offset = np.polyfit(charges, outputs, 1)
    deviation = outputs - (slope * charges + offset)
    return 100.0 * np.max(np.abs(deviation)) / abs(slope * full_scale)


def second_order_step(age, tau, damping):
    """Step response of two poles of natural time constant tau (1/w0) and a
    damping ratio; a ratio of 1 gives two equal real poles."""
    age = np.clip(age, 0.0, None)
    if damping >= 1.0:
        return 1.0 - (1.0 + age / tau) * np.exp(-age / tau)
    ringing = np.sqrt(1.0 - damping ** 2) / tau
    return 1.0 - np.exp(-damping * age / tau) * (
        np.cos(ringing * age) + damping / np.sqrt(1.0 - damping ** 2) * np.sin(ringing * age))


def front_end_step(delay, tau, damping=1.0):
    """Share of a 5 ns triangular charge pulse, centred at 0, that the front end
    has delivered at a time delay after the centre."""
    grid = np.linspace(-PULSE_WIDTH / 2, PULSE_WIDTH / 2, 401)
    pulse = 1.0 - np.abs(grid) / (PULSE_WIDTH / 2)
    pulse /= np.trapezoid(pulse, grid)
    response = second_order_step(delay - grid, tau, damping)
    return float(np.trapezoid(pulse * response, grid))


def wf_target(weights, instants, inject, tau, damping=1.0):
    """Weighting function at an injection time: each sample's weight times the share
    of the charge that has reached the sampling chain at its instant."""
    return sum(w * front_end_step(t - inject, tau, damping) for w, t in zip(weights, instants))


def wf_error_pct(measured, targets, peak_measured, peak_target):
    """Largest error of measured WF points against targets, both normalised to their peak."""
    if peak_measured == 0 or peak_target == 0:
        raise MeasureError("WF peak is zero")
    measured = np.asarray(measured, dtype=float) / peak_measured
    targets = np.asarray(targets, dtype=float) / peak_target
    return 100.0 * float(np.max(np.abs(measured - targets)))


def plateau_error_pct(partials, targets):
    """Integrator partial sums after successive transfers against their targets,
    scaled at the largest target; in % of the partial sum there."""
    partials = np.asarray(partials, dtype=float)
    targets = np.asarray(targets, dtype=float)
    if partials.size < 2 or partials.size != targets.size:
        raise MeasureError("plateaus need two or more partial sums, each with a target")
    peak = int(np.argmax(np.abs(targets)))
    if partials[peak] == 0 or targets[peak] == 0:
        raise MeasureError("no signal at the WF peak")
    scale = partials[peak] / targets[peak]
    return 100.0 * float(np.max(np.abs(partials - scale * targets)) / abs(partials[peak]))


def partial_targets(weights, instants, inject, tau, first, damping=1.0):
    """Running sums, from sample `first` on, of each weight times the share of
    the charge that the front end has delivered at its sampling instant."""
    shares = [w * front_end_step(t - inject, tau, damping) for w, t in zip(weights, instants)]
    return np.cumsum(shares)[first - 1:]


def mean_current(time, current, start, stop):
    """Charge through a supply over a time window, divided by the window: the
    integral over every timepoint inside it, so that spikes shorter than any
    fixed grid count in full."""
    check_window(time, start, stop)
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside],
                             [np.interp(stop, time, current)]))
    return float(np.trapezoid(values, times) / (stop - start))
