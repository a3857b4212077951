# ============================================================================
# test_measure.py    known answers for the bench measurements
# ============================================================================
import numpy as np
import pytest

import frames
import measure


def test_gain_error_known_answer():
    assert measure.gain_error_pct(0.11, 0.01, 0.2e-12, 0.5e12) == pytest.approx(0.0)
    assert measure.gain_error_pct(0.06, 0.01, 0.2e-12, 0.5e12) == pytest.approx(-50.0)
    assert measure.gain_error_pct(0.21, 0.01, 0.2e-12, 0.5e12) == pytest.approx(100.0)


def test_gain_error_sign_of_swapped_output():
    assert measure.gain_error_pct(-0.09, 0.01, 0.2e-12, 0.5e12) == pytest.approx(-200.0)


def test_worst_abs_both_orders():
    assert measure.worst_abs([-2.5, 1.0]) == 2.5
    assert measure.worst_abs([1.0, -2.5]) == 2.5
    assert measure.worst_abs([3.0, -0.5]) == 3.0
    with pytest.raises(measure.MeasureError):
        measure.worst_abs([])


def test_inl_straight_line_is_zero():
    charges = np.linspace(0, 0.4e-12, 9)
    assert measure.inl_pct(charges, 1e12 * charges + 0.01, 0.4e-12) == pytest.approx(0, abs=1e-9)


def test_inl_known_bow():
    charges = np.linspace(0, 0.4e-12, 9)
    outputs = 1e12 * charges
    outputs[4] += 0.004
    # one point 4 mV high on a 0.4 V full scale: fit moves by 4/9 mV there
    expected = 100 * 0.004 * (1 - 1 / 9 - 0) / 0.4
    assert measure.inl_pct(charges, outputs, 0.4e-12) == pytest.approx(expected, rel=0.05)


def test_inl_needs_points():
    with pytest.raises(measure.MeasureError):
        measure.inl_pct([0, 1e-13], [0, 0.1], 0.4e-12)


def test_front_end_step_limits():
    assert measure.front_end_step(-10e-9, 5e-9) == 0.0
    assert measure.front_end_step(200e-9, 5e-9) == pytest.approx(1.0, abs=1e-9)
    late = measure.front_end_step(20e-9, 5e-9)
    assert 0.90 < late < 0.95
    assert measure.front_end_step(20e-9, 10e-9) < late


def test_wf_error_normalised_to_peak():
    assert measure.wf_error_pct([0.5, 0.25], [1.0, 0.5], 1.0, 2.0) == pytest.approx(0.0)
    assert measure.wf_error_pct([0.55, 0.25], [1.0, 0.5], 1.0, 2.0) == pytest.approx(5.0)
    assert measure.wf_error_pct([0.25, 0.55], [0.5, 1.0], 1.0, 2.0) == pytest.approx(5.0)
    with pytest.raises(measure.MeasureError):
        measure.wf_error_pct([1.0], [1.0], 0.0, 1.0)


def test_second_order_step_known_answers():
    tau = 5e-9
    # two equal real poles, then an underdamped pair at one natural time constant
    assert measure.second_order_step(np.array([tau]), tau, 1.0)[0] == pytest.approx(1 - 2 / np.e)
    zeta = 0.5
    ringing = np.sqrt(1 - zeta ** 2)
    expected = 1 - np.exp(-zeta) * (np.cos(ringing) + zeta / ringing * np.sin(ringing))
    assert measure.second_order_step(np.array([tau]), tau, zeta)[0] == pytest.approx(expected)
    # overshoot of a damping of 0.5 is 16.3 %
    ages = np.linspace(0, 10 * tau, 4001)
    assert measure.second_order_step(ages, tau, zeta).max() == pytest.approx(1.163, abs=2e-3)
    assert measure.second_order_step(np.array([-tau]), tau, zeta)[0] == 0.0


def test_wf_target_of_step_weights():
    weights = [10] + [0] * 15
    instants = [100e-9] + [200e-9 + 20e-9 * k for k in range(15)]
    assert measure.wf_target(weights, instants, 50e-9, 1e-12) == pytest.approx(10, rel=1e-6)
    assert measure.wf_target(weights, instants, 150e-9, 1e-12) == pytest.approx(0, abs=1e-9)


def test_plateau_error_exact_and_swapped_sign():
    weights = frames.read_weights()
    sums = np.cumsum(weights)
    assert measure.plateau_error_pct(0.001 * sums, sums) == pytest.approx(0, abs=1e-9)
    bad = 0.001 * sums
    bad[0] = -bad[0]
    peak = np.max(np.abs(sums))
    assert measure.plateau_error_pct(bad, sums) == pytest.approx(100 * 2 * 63 / peak, rel=1e-6)
    assert measure.plateau_error_pct(-bad, sums) == pytest.approx(100 * 2 * 63 / peak, rel=1e-6)


def test_plateau_error_needs_matching_lengths():
    with pytest.raises(measure.MeasureError):
        measure.plateau_error_pct(np.ones(15), np.ones(14))
    with pytest.raises(measure.MeasureError):
        measure.plateau_error_pct(np.zeros(15), np.ones(15))


def test_partial_targets_settled_charge():
    weights = frames.read_weights()
    instants = [100e-9 + 20e-9 * k for k in range(16)]
    targets = measure.partial_targets(weights, instants, 110e-9, 1e-12, 2)
    assert targets.size == 15
    assert targets[0] == pytest.approx(weights[1])
    assert targets[-1] == pytest.approx(weights[1:].sum())
    early = measure.partial_targets(weights, instants, 50e-9, 1e-12, 2)
    assert early[0] == pytest.approx(weights[0] + weights[1])


def test_window_mean_and_bounds():
    time = np.linspace(0, 1e-6, 1001)
    value = np.where(time < 0.5e-6, 0.0, 1.0)
    assert measure.window_mean(time, value, 0.6e-6, 0.9e-6) == pytest.approx(1.0)
    assert measure.window_mean(time, value, 0.1e-6, 0.4e-6) == pytest.approx(0.0)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, value, 0.9e-6, 1.1e-6)


def test_mean_current_counts_narrow_spikes():
    # 1 uA of baseline and one 50 ps triangular spike of 1 pC in a 320 ns window:
    # a mean from a fixed 201-point grid would miss the spike entirely.
    time = np.array([0, 100e-9, 200e-9, 200.025e-9, 200.05e-9, 400e-9])
    current = np.array([1e-6, 1e-6, 1e-6, 1e-6 + 40e-3, 1e-6, 1e-6])
    mean = measure.mean_current(time, current, 50e-9, 370e-9)
    assert mean == pytest.approx(1e-6 + 1e-12 / 320e-9, rel=1e-6)
    # the spike outside the window does not count, and the window's ends are interpolated
    assert measure.mean_current(time, current, 210e-9, 390e-9) == pytest.approx(1e-6)
    ramp = measure.mean_current(np.array([0.0, 1.0]), np.array([0.0, 2.0]), 0.25, 0.75)
    assert ramp == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        measure.mean_current(time, current, 300e-9, 450e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean_current(time, current, 300e-9, 300e-9)


def test_hold_output_needs_valid():
    frame = frames.Frame(100e-9, 20)
    time = np.linspace(0, frame.end + 50e-9, 20001)
    differential = np.full_like(time, 0.123)
    valid = np.where((time > frame.hold) & (time < frame.end), 1.2, 0.0)
    assert measure.hold_output(time, differential, valid, frame, 1.2) == pytest.approx(0.123)
    with pytest.raises(measure.MeasureError):
        measure.hold_output(time, differential, np.zeros_like(time), frame, 1.2)


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    table = measure.read_wrdata(good, ("v(a)",))
    assert table["v(b)"][1] == 4
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(good, ("v(c)",))
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time v(a)\n 0 1\n 1e-9 x\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(garbled, ("v(a)",))
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "missing.dat", ("v(a)",))


def test_cpu_minutes(tmp_path):
    import post

    log = tmp_path / "run.log"
    with pytest.raises(measure.MeasureError):
        post.cpu_minutes(tmp_path)
    log.write_text("No. of Data Rows : 12\n")
    with pytest.raises(measure.MeasureError):
        post.cpu_minutes(tmp_path)
    log.write_text("Total analysis time (seconds) = 12.5\nTotal analysis time (seconds) = 90\n")
    assert post.cpu_minutes(tmp_path) == pytest.approx(1.5)


def test_nominal_capacitors_and_gain():
    import post

    unit = post.cap_size("caparray", "xup0_0")
    assert unit == pytest.approx(20.016e-15, rel=1e-4)
    assert post.cap_size("caparray", "xcf_p") / unit == pytest.approx(220.0, rel=1e-3)
    gain = post.nominal_gain(frames.read_weights())
    feedback = post.cap_size("csa", "xcf")
    assert gain == pytest.approx(447 / 220.0 / feedback, rel=2e-3)
    with pytest.raises(measure.MeasureError):
        post.cap_size("caparray", "xnothing")
