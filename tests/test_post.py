# ============================================================================
# test_post.py    bench figures from a synthetic ideal channel
# ============================================================================
import numpy as np
import pytest

import frames
import measure
import post

VDDD = 1.2
SCALE = 1.0e-3          # volts per weight unit for a 0.2 pC charge


def synthetic(bench, weights, pedestal=None, tau=post.FRONT_END_TAU, extra=None,
              damping=post.FRONT_END_DAMPING):
    """Waveforms of an ideal channel: the integrator holds each partial sum of
    weight times delivered share from its transfer on, the outputs copy the
    last one in the hold, and VALID marks the hold."""
    bench_frames = frames.frames_for(bench, weights)
    time = np.arange(0.0, bench_frames[-1].end + 20e-9, 0.25e-9)
    integrator = np.zeros_like(time)
    output = np.zeros_like(time)
    valid = np.zeros_like(time)
    pedestal = np.zeros(16) if pedestal is None else np.asarray(pedestal)
    for index, frame in enumerate(bench_frames):
        partials = np.array(pedestal, dtype=float)
        instants = [frame.instant(sample) for sample in range(1, 17)]
        for inject, charge in zip(frame.injects, frame.charges):
            partials = partials + (SCALE * charge / 0.2e-12
                                   * measure.partial_targets(weights, instants, inject, tau, 1, damping))
        if extra:
            partials = partials + extra.get(index, 0.0)
        for sample in range(1, 17):
            stop = frame.transfer_end(sample + 1) if sample < 16 else frame.end
            span = (time >= frame.transfer_end(sample)) & (time < stop)
            integrator[span] = partials[sample - 1]
        hold = (time >= frame.hold) & (time < frame.end)
        output[hold] = partials[-1]
        valid[hold] = VDDD
    return {"time": time, "v(xch.op)": integrator / 2, "v(xch.on)": -integrator / 2,
            "v(outp)": output / 2, "v(outn)": -output / 2, "v(valid)": valid,
            "v(xch.s)": np.full_like(time, 0.3)}


def test_partials_read_each_transfer():
    weights = frames.read_weights()
    pedestal = np.arange(16) * 1e-3
    table = synthetic("wfsum", weights, pedestal=pedestal)
    frame = frames.frames_for("wfsum", weights)[0]
    assert post.integrator_partials(table, frame, 1) == pytest.approx(pedestal, abs=1e-12)
    assert post.integrator_partials(table, frame, 3, 7) == pytest.approx(pedestal[2:7], abs=1e-12)


@pytest.mark.parametrize("bench", ["wf", "wf_steep"])
def test_wf_ideal_channel_is_exact(bench):
    weights = frames.bench_weights(bench)
    table = synthetic(bench, weights, pedestal=np.linspace(-5e-3, 7e-3, 16))
    figures = post.post_wf(table, weights, VDDD, bench=bench)
    assert figures["error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_wf_error_of_one_wrong_weight():
    weights = frames.read_weights()
    wrong = weights.copy()
    wrong[9] = -wrong[9]
    table = synthetic("wf", wrong)
    figures = post.post_wf(table, weights, VDDD)
    # sample 10 (+48) read as -48 moves every later partial by 96 units, and
    # the peak frame that sets the scale reads 351 units instead of 447
    assert figures["partial_error_pct"] > 100 * 96 / 447


def test_wf_error_of_a_slow_front_end():
    weights = frames.bench_weights("wf_steep")
    slow = post.FRONT_END_TAU * 2
    figures = post.post_wf(synthetic("wf_steep", weights, tau=slow), weights, VDDD, bench="wf_steep")
    assert figures["error_pct"] > 5.0


def test_frame_gain_and_speed_change():
    weights = frames.read_weights()
    gain = post.nominal_gain(weights)
    peak = frames.weighting_function(weights)[frames.peak_sample(weights)]
    global SCALE
    saved = SCALE
    SCALE = 0.2e-12 * gain / peak
    try:
        # a front end far faster than the nominal one delivers the whole charge
        table = synthetic("frame", weights, tau=1e-12)
        figures = post.post_frame(table, weights, VDDD)
        assert figures["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)
        assert figures["speed_change_pct"] == pytest.approx(0.0, abs=1e-6)
        assert figures["full_scale_v"] == pytest.approx(0.4e-12 * gain, rel=1e-6)

        # first 160 ns mode frame 4.4 mV off in its early steps
        drift = np.zeros(16)
        drift[:7] = np.linspace(0.0, 4.4e-3, 7)
        table = synthetic("frame", weights, tau=1e-12, extra={0: drift})
        figures = post.post_frame(table, weights, VDDD)
        assert figures["speed_change_160_pct"] == pytest.approx(100 * 4.4e-3 / (0.4e-12 * gain), rel=1e-6)
        assert figures["speed_change_20_pct"] == pytest.approx(0.0, abs=1e-6)

        # the same drift on the first 20 ns mode frame, the other order
        table = synthetic("frame", weights, tau=1e-12, extra={2: drift})
        figures = post.post_frame(table, weights, VDDD)
        assert figures["speed_change_20_pct"] == pytest.approx(100 * 4.4e-3 / (0.4e-12 * gain), rel=1e-6)
        assert figures["speed_change_pct"] == figures["speed_change_20_pct"]
    finally:
        SCALE = saved


def test_wake_gain_error_sign():
    weights = frames.read_weights()
    low = np.zeros(16)
    low[-1] = -0.02 * SCALE * frames.weighting_function(weights)[frames.peak_sample(weights)]
    table = synthetic("wake", weights, extra={0: low})
    figures = post.post_wake(table, weights, VDDD)
    assert figures["gain_error_signed_pct"] == pytest.approx(-2.0, rel=0.02)


def test_frame_without_valid_fails():
    weights = frames.read_weights()
    table = synthetic("frame", weights)
    table["v(valid)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        post.post_frame(table, weights, VDDD)


def test_partials_outside_data_fail():
    weights = frames.read_weights()
    table = synthetic("wfsum", weights)
    cut = {name: values[:len(values) // 2] for name, values in table.items()}
    with pytest.raises(measure.MeasureError):
        post.post_wfsum(cut, weights, VDDD)


def test_wfsum_plateaus_and_gain():
    weights = frames.read_weights()
    peak = frames.weighting_function(weights)[frames.peak_sample(weights)]
    global SCALE
    saved = SCALE
    SCALE = 0.2e-12 * post.nominal_gain(weights) / peak
    try:
        figures = post.post_wfsum(synthetic("wfsum", weights), weights, VDDD)
        assert figures["error_pct"] == pytest.approx(0.0, abs=1e-6)
        assert figures["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)
        SCALE *= 0.97
        figures = post.post_wfsum(synthetic("wfsum", weights), weights, VDDD)
        assert figures["gain_error_pct"] == pytest.approx(-3.0, rel=1e-6)
    finally:
        SCALE = saved


def test_supply_currents_known_answer():
    (frame,) = frames.frames_for("supply", frames.bench_weights("supply"))
    off = frame.end + 20e-9
    stop = off + frames.SUPPLY_EN_OFF
    time = np.linspace(0, stop, 200001)
    # 1 mA into VDDA and 0.3 mA into VDDD while active, 0.5 uA of VDDA after EN
    # falls; sources deliver negative currents in ngspice
    vdda = np.where(time < off, -1e-3, -0.5e-6)
    vddd = np.where(time < off, -0.3e-3, 0.0)
    # a spike of 0.2 pC 100 ns before the end, inside the last 32 cycles
    spike = np.argmin(np.abs(time - (stop - 100e-9)))
    vdda[spike] -= 0.2e-12 / (time[1] - time[0])
    figures = post.post_supply({"time": time, "i(vdda)": vdda, "i(vddd)": vddd},
                               frames.bench_weights("supply"), VDDD)
    assert figures["iactive_ua"] == pytest.approx(1300, rel=1e-3)
    assert figures["ipd_ua"] == pytest.approx(0.5 + 1e6 * 0.2e-12 / 320e-9, rel=1e-3)


def test_sweep_finds_its_worst_point():
    bench = "sweep_reference_sign"
    weights = frames.bench_weights(bench)
    table = synthetic(bench, weights)
    figures = post.POST[bench][0](table, weights, VDDD)
    assert figures["error_pct"] == pytest.approx(0.0, abs=1e-6)

    # 3 % of the peak added to the last partial sums of the fourth and, smaller,
    # the seventh sweep point, in both orders
    peak = SCALE * frames.weighting_function(weights)[frames.peak_sample(weights)]
    for big, small in ((5, 8), (8, 5)):
        extra = {big: np.r_[np.zeros(12), np.full(4, 0.03 * peak)],
                 small: np.r_[np.zeros(12), np.full(4, 0.01 * peak)]}
        figures = post.POST[bench][0](synthetic(bench, weights, extra=extra), weights, VDDD)
        offset = frames.SWEEP_OFFSETS[big - 2]
        assert figures["worst_offset_ns"] == pytest.approx(offset * 1e9, abs=1e-6)
        assert figures["worst_point_pct"] == pytest.approx(3.0, rel=1e-3)
        assert figures["error_pct"] == pytest.approx(3.0, rel=1e-3)
        label = f"point_{'m' if offset < 0 else 'p'}{abs(round(offset * 1e9)):02d}ns_pct"
        assert figures[label] == pytest.approx(3.0, rel=1e-3)
        assert figures["point_m10ns_pct"] == pytest.approx(0.0, abs=1e-6)
