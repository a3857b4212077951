# ============================================================================
# test_frames.py    frame timing, weights and generated stimulus
# ============================================================================
import numpy as np
import pytest

import frames


@pytest.mark.parametrize("name", sorted(frames.WEIGHT_SETS))
def test_weight_set_rules(name):
    weights = frames.read_weights(frames.WEIGHT_SETS[name])
    assert weights.sum() == 0
    assert (weights > 0).any() and (weights < 0).any()
    codes = np.abs(weights)
    for bit in range(6):
        assert ((codes >> bit) & 1).any(), f"code bit {bit} unused"
    peak = np.max(np.abs(frames.weighting_function(weights)))
    # 0.4 pC at the peak within 0.5 V differential: peak * Cu/CF * 0.25 V
    assert peak * 0.25 / 252 <= 0.5


def test_weighting_function_known_answer():
    weights = [1] * 8 + [-1] * 8
    wf = frames.weighting_function(weights)
    assert wf[0] == 0 and wf[8] == -8 and wf[16] == 0
    assert frames.peak_sample(weights) == 8


def test_bad_weight_files(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("1 0 3\n2 1 3\n")
    with pytest.raises(ValueError):
        frames.read_weights(short)
    wide = tmp_path / "wide.txt"
    wide.write_text("".join(f"{k} 0 {64 if k == 3 else 1}\n" for k in range(1, 17)))
    with pytest.raises(ValueError):
        frames.read_weights(wide)


def test_frame_timing_20_and_160():
    frame = frames.Frame(105e-9, 20)
    assert frame.window == pytest.approx(185e-9)
    assert frame.instant(1) == pytest.approx(195e-9 + frames.SAMPLING_DELAY)
    assert frame.instant(2) == pytest.approx(215e-9 + frames.SAMPLING_DELAY)
    assert frame.end - frame.start == pytest.approx(44 * 10e-9)
    slow = frames.Frame(105e-9, 160)
    assert slow.instant(2) - slow.instant(1) == pytest.approx(160e-9)
    assert slow.window - slow.start == pytest.approx(26 * 10e-9)


def test_steep_set_peaks_at_the_sign_change():
    weights = frames.read_weights(frames.WEIGHT_SETS["steep"])
    k = frames.peak_sample(weights)
    assert weights[k - 1] < 0 < weights[k]
    assert abs(weights[k - 1]) == abs(weights[k]) == np.abs(weights).max()


def test_speed_levels_both_directions():
    plan = [(20, 0.0, None, "a"), (160, 0.0, None, "b"), (160, 0.0, None, "c"), (20, 0.0, None, "d")]
    bench_frames = frames.schedule(100e-9, plan)
    changes = frames.speed_levels(bench_frames)
    assert [level for _, level in changes] == [1, 0]
    first, second = bench_frames[0], bench_frames[2]
    assert changes[0][0] == pytest.approx(0.5 * (first.start + first.end))
    assert changes[1][0] == pytest.approx(0.5 * (second.start + second.end))
    slow_first = frames.schedule(100e-9, plan[1:])
    assert frames.speed_levels(slow_first)[0] == (pytest.approx(slow_first[0].start - 20e-9), 1)


def test_clock_edge():
    assert frames.clock_edge(5e-9) == pytest.approx(5e-9)
    assert frames.clock_edge(5.1e-9) == pytest.approx(15e-9)


def test_serial_load_order():
    weights = [-63] + [0] * 14 + [5]
    sck, sdi, sload = frames.serial_load(weights)
    bits = [level for _, level in sdi[:-1]]
    assert bits[:7] == [1, 1, 1, 1, 1, 1, 1]
    assert bits[-7:] == [0, 0, 0, 0, 1, 0, 1]
    assert len(bits) == 112


def test_charge_source_area():
    frame = frames.Frame(100e-9, 20, 0.2e-12, 300e-9)
    points = frames.charge_source([frame])
    times = np.array([t for t, _ in points])
    values = np.array([float(v) for _, v in points])
    assert np.trapezoid(values, times) == pytest.approx(0.2e-12, rel=1e-6)


def test_two_charges_in_one_frame():
    plan = [(20, 0.1e-12, [(0, 5e-9), (8, -4e-9)], "two")]
    (frame,) = frames.schedule(100e-9, plan)
    assert frame.injects == [pytest.approx(frame.window + 5e-9), pytest.approx(frame.instant(8) - 4e-9)]
    points = frames.charge_source([frame])
    times = np.array([t for t, _ in points])
    values = np.array([float(v) for _, v in points])
    assert np.trapezoid(values, times) == pytest.approx(0.2e-12, rel=1e-6)


def test_clock_starts_with_the_run():
    assert frames.clock_start() == pytest.approx(frames.CLOCK_DELAY)
    assert frames.clock_edge(frames.first_frame_start()) == pytest.approx(frames.first_frame_start())


def test_committed_stimulus_is_current():
    for bench in frames.PLANS:
        committed = (frames.ROOT / "benches" / "stim" / f"{bench}.sp").read_text()
        assert committed == frames.stimulus(bench), f"run make stim for {bench}"
        committed = (frames.ROOT / "benches" / "stim" / f"{bench}.pins").read_text()
        assert committed == frames.pin_vectors(bench), f"run make stim for {bench}"


def parse_vectors(lines):
    rows = [line.split() for line in lines if not line.startswith("*")]
    return [(float(row[0]), [int(state[0]) for state in row[1:]]) for row in rows]


def test_vectors_known_answer():
    changes = {pin: [] for pin in frames.DIGITAL_PINS}
    changes["clk"] = [(5e-9, 1), (10e-9, 0)]
    changes["sdi"] = [(10e-9, 1), (12e-9, 1), (20e-9, 0)]
    rows = parse_vectors(frames.vectors(changes))
    clk, sdi = frames.DIGITAL_PINS.index("clk"), frames.DIGITAL_PINS.index("sdi")
    times = [time for time, _ in rows]
    assert times == pytest.approx([0, 5.05e-9, 10.05e-9, 20.05e-9])
    # the clock's fall and the data's rise share one line; a repeated level adds none
    assert rows[2][1][clk] == 0 and rows[2][1][sdi] == 1
    assert rows[3][1][sdi] == 0 and rows[1][1][clk] == 1
    assert all(len(states) == len(frames.DIGITAL_PINS) for _, states in rows)


def test_vectors_reject_a_change_at_time_zero():
    changes = {pin: [] for pin in frames.DIGITAL_PINS}
    changes["rstn"] = [(-1e-9, 1)]
    with pytest.raises(ValueError):
        frames.vectors(changes)


def test_pin_vectors_of_a_bench():
    changes, stop = frames.pin_changes("wf")
    rows = parse_vectors(frames.pin_vectors("wf").splitlines())
    times = [time for time, _ in rows]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert times[-1] < stop + frames.CLOCK_PERIOD
    clk = frames.DIGITAL_PINS.index("clk")
    rises = [time for (time, states), (_, before) in zip(rows[1:], rows) if states[clk] and not before[clk]]
    assert rises[0] == pytest.approx(frames.CLOCK_DELAY + frames.PIN_DELAY)
    assert len(rises) == int(np.ceil((stop - frames.CLOCK_DELAY) / frames.CLOCK_PERIOD - 1e-6))
    # 112 serial bits, one sck rise each
    sck = frames.DIGITAL_PINS.index("sck")
    assert sum(1 for (_, states), (_, before) in zip(rows[1:], rows) if states[sck] and not before[sck]) == 112


def test_largest_sample_takes_the_latest():
    assert frames.largest_sample([-63, -5] + [0] * 12 + [5, 63]) == 16
    assert frames.largest_sample([0] * 7 + [-63, 40] + [0] * 7) == 8
    assert frames.largest_sample(frames.read_weights(frames.WEIGHT_SETS["steep"])) == 9


def test_sweep_plans_cover_one_period():
    for bench in ("sweep_reference_sign", "sweep_steep_largest"):
        weights = frames.bench_weights(bench)
        place = frames.SWEEP_PLACES[bench.rsplit("_", 1)[1]](weights)
        bench_frames = frames.frames_for(bench, weights)
        assert [frame.label for frame in bench_frames[:2]] == ["pedestal", "peak"]
        offsets = [frame.inject - frame.instant(place) for frame in bench_frames[2:]]
        assert offsets == pytest.approx(list(frames.SWEEP_OFFSETS), abs=1e-15)
        assert max(offsets) - min(offsets) + 2e-9 == pytest.approx(2 * frames.CLOCK_PERIOD)
    assert frames.bench_weights("sweep_steep_sign")[7] == -63
    assert frames.bench_weights("sweep_reference_sign")[7] == -41


def test_a_place_carries_its_own_charge():
    plan = [(20, 0.1e-12, [(0, 5e-9, 0.4e-12), (8, -4e-9)], "two")]
    (frame,) = frames.schedule(100e-9, plan)
    assert frame.charges == [0.4e-12, 0.1e-12]
    points = frames.charge_source([frame])
    times = np.array([t for t, _ in points])
    values = np.array([float(v) for _, v in points])
    early = times < frame.window + 10e-9
    assert np.trapezoid(values[early], times[early]) == pytest.approx(0.4e-12, rel=1e-6)
    assert np.trapezoid(values, times) == pytest.approx(0.5e-12, rel=1e-6)
