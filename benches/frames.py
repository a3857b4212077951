# ============================================================================
# frames.py    frame timing, weights and bench stimulus of the channel
# ============================================================================
"""Frame schedule shared by the stimulus writer and the post scripts.

Run as a script to rewrite the generated stimulus files in benches/stim/.
"""
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

# clock and frame
CLOCK_PERIOD = 10e-9
CLOCK_DELAY = 5e-9
REFRESH_CYCLES = 1
RESET_CYCLES = {20: 6, 160: 24}
RELEASE_CYCLES = 1
HOLD_CYCLES = 4
IDLE_CYCLES = 1
SAMPLES = 16
STEPS = {20: 1, 160: 8}
# The digital pins reach only the sequencer's logic and are driven as digital
# nodes from a vector file. A clock pin driven by an analog source put four
# breakpoints into every clock period, each restarting the time step: with
# digital pins a wf run took 40 % fewer timepoints, a frame run 31 % less CPU.
# Each pin changes this long after its nominal time (its receiver's delay).
PIN_DELAY = 50e-12
# EN is an analog pin (VDDA level, it switches the bias); its edges are
# centred on their nominal times.
PIN_EDGE = 0.5e-9
# The bottom plates open this long after the clock edge that ends phase 1.
# With digital pins p1e and cm5 fell together 1.44 ns after the nominal edge
# at typ and 1.64 ns at slow_cold (debug runs p1e-typ and p1e-slow_cold of a
# wf deck); the nominal front end of post.py takes 1.6 ns for every corner.
SAMPLING_DELAY = 1.6e-9

# serial load
SCK_PERIOD = 2e-9
LOAD_START = 20e-9

# detector pulse
PULSE_WIDTH = 5e-9

# nominal capacitors (kit typical: 1.5 fF/um2 and 0.04 fF/um of perimeter)
CAP_AREA = 1.5e-3
CAP_PERIMETER = 0.04e-15


def cmim(width_um, length_um):
    return CAP_AREA * 1e-12 * width_um * length_um + CAP_PERIMETER * 2 * (width_um + length_um)


WEIGHT_SETS = {"reference": ROOT / "weights" / "reference.txt",
               "steep": ROOT / "weights" / "steep.txt"}


def read_weights(path=None):
    """Signed weights of the 16 samples, as read from a weights file."""
    path = pathlib.Path(path or WEIGHT_SETS["reference"])
    rows = []
    for line in path.read_text().splitlines():
        line = line.split("#")[0].strip()
        if not line:
            continue
        sample, sign, code = (int(field) for field in line.split())
        if sign not in (0, 1) or not 0 <= code <= 63:
            raise ValueError(f"bad weight line: {line!r}")
        rows.append((sample, sign, code))
    if [row[0] for row in rows] != list(range(1, SAMPLES + 1)):
        raise ValueError("weights must list samples 1 to 16 in order")
    return np.array([-code if sign else code for _, sign, code in rows])


def weighting_function(weights):
    """WF plateaus: WF[k] is the weight sum of samples k+1..16 (k = 0..16)."""
    weights = np.asarray(weights)
    return np.array([weights[k:].sum() for k in range(SAMPLES + 1)])


def frame_cycles(mode):
    return REFRESH_CYCLES + RESET_CYCLES[mode] + RELEASE_CYCLES + 2 * SAMPLES * STEPS[mode] + HOLD_CYCLES


class Frame:
    """One frame: its start edge, mode, charge and injection time."""

    def __init__(self, start, mode, charge=0.0, inject=None, label=""):
        self.start = start
        self.mode = mode
        self.charge = charge
        self.inject = inject
        self.injects = [] if inject is None else [inject]
        self.charges = [] if inject is None else [charge]
        self.label = label

    @property
    def window(self):
        return self.start + (REFRESH_CYCLES + RESET_CYCLES[self.mode] + RELEASE_CYCLES) * CLOCK_PERIOD

    def instant(self, sample):
        """Sampling instant of sample 1..16, just after the end of its phase 1."""
        phase = STEPS[self.mode] * CLOCK_PERIOD
        return self.window + (2 * (sample - 1) + 1) * phase + SAMPLING_DELAY

    def transfer_end(self, sample):
        phase = STEPS[self.mode] * CLOCK_PERIOD
        return self.window + 2 * sample * phase

    @property
    def hold(self):
        return self.start + (frame_cycles(self.mode) - HOLD_CYCLES) * CLOCK_PERIOD

    @property
    def end(self):
        return self.start + frame_cycles(self.mode) * CLOCK_PERIOD


def clock_edge(time):
    """First rising clock edge at or after a time."""
    cycles = np.ceil((time - CLOCK_DELAY) / CLOCK_PERIOD - 1e-9)
    return CLOCK_DELAY + cycles * CLOCK_PERIOD


def schedule(first_start, plan):
    """Back-to-back frames; plan holds (mode, charge, offset, label) with the
    injection offset from the nominal sampling instant of a sample, given as
    (sample, seconds), a list of such pairs for one charge at each, or None
    for no charge. A place given as (sample, seconds, coulombs) carries its
    own charge. Sample 0 stands for the window start."""
    frames = []
    start = clock_edge(first_start)
    for mode, charge, where, label in plan:
        frame = Frame(start, mode, charge, None, label)
        if where is not None:
            places = where if isinstance(where, list) else [where]
            frame.injects = [(frame.window if place[0] == 0 else frame.instant(place[0])) + place[1]
                             for place in places]
            frame.charges = [place[2] if len(place) > 2 else charge for place in places]
            frame.inject = frame.injects[0]
        frames.append(frame)
        start = frame.end + IDLE_CYCLES * CLOCK_PERIOD
    return frames


def load_end():
    return LOAD_START + 7 * SAMPLES * SCK_PERIOD + 4 * SCK_PERIOD


def first_frame_start():
    return clock_edge(load_end() + 30e-9)


def clock_start():
    """The clock runs from the start. Held low through the serial load, it
    left the CMFB unrefreshed and the clamp open, and the first frame read
    its integrator steps 2 mV of out - ref off the next one at slow_cold."""
    return CLOCK_DELAY


# bench plans ---------------------------------------------------------------

def peak_sample(weights):
    """Sample after whose sampling instant the WF peaks (0..16)."""
    return int(np.argmax(np.abs(weighting_function(weights))))


# charge pulse centre after the sampling instant, so the whole pulse follows it
PEAK_OFFSET = 3e-9


def plan_frame(weights):
    # Each mode's charge frame is the first one after a SPEED change, so any
    # error of that frame enters its gain; the pedestal frame follows it.
    k = peak_sample(weights)
    return [
        (160, 0.4e-12, (k, PEAK_OFFSET), "charge 160"),
        (160, 0.0, None, "pedestal 160"),
        (20, 0.2e-12, (k, PEAK_OFFSET), "charge 20"),
        (20, 0.0, None, "pedestal 20"),
    ]


INL_STEPS = 4


def plan_inl(weights):
    k = peak_sample(weights)
    plan = [(20, 0.0, None, "pedestal")]
    for step in range(1, INL_STEPS + 1):
        plan.append((20, 0.4e-12 * step / INL_STEPS, (k, PEAK_OFFSET), f"charge {step}"))
    return plan


# Charge centre after the window opens (the clamp opens with it), so the
# whole pulse reaches the arrays and every sample counts it.
ZERO_OFFSET = 5e-9
# Charge centre before the sampling instant of the last sample ahead of the
# WF peak, at the worst phase of each set's sweep there (slow_cold in both),
# where that instant sees only part of the charge (design notes 8).
BEFORE_OFFSET = {"reference": -6e-9, "steep": -4e-9}


def plan_wf(weights):
    # The zero point carries the full 0.4 pC, so its partial sums reach the
    # negative full scale. The charge before the peak needs its own frame,
    # because 0.6 pC in one frame takes node s below the driver's range.
    k = peak_sample(weights)
    return [
        (20, 0.0, None, "pedestal"),
        (20, 0.2e-12, (k, PEAK_OFFSET), "peak"),
        (20, 0.4e-12, (0, ZERO_OFFSET), "zero"),
        (20, 0.2e-12, (k, BEFORE_OFFSET["reference"]), "before peak"),
    ]


def plan_wf_steep(weights):
    # The steep set has its largest codes at the sign change, so its sweep
    # there stands in for the zero point.
    k = peak_sample(weights)
    return [
        (20, 0.0, None, "pedestal"),
        (20, 0.2e-12, (k, PEAK_OFFSET), "peak"),
        (20, 0.2e-12, (k, BEFORE_OFFSET["steep"]), "before peak"),
    ]


# injection sweep: a 2 ns grid over one sampling period around an instant
SWEEP_OFFSETS = tuple(offset * 1e-9 for offset in range(-10, 10, 2))


def largest_sample(weights):
    """Latest sample of the largest weight magnitude (1..16)."""
    codes = np.abs(np.asarray(weights))
    return int(np.flatnonzero(codes == codes.max())[-1]) + 1


SWEEP_PLACES = {"sign": peak_sample, "largest": largest_sample}


def sweep_plan(place):
    # The peak frame sets the scale of every point, as in wf.
    def plan(weights):
        k = SWEEP_PLACES[place](weights)
        return ([(20, 0.0, None, "pedestal"), (20, 0.2e-12, (peak_sample(weights), PEAK_OFFSET), "peak")]
                + [(20, 0.2e-12, (k, offset), f"sample {k} {offset * 1e9:+.0f} ns")
                   for offset in SWEEP_OFFSETS])
    return plan


def plan_wfsum(weights):
    # A charge before the window is removed by the clamp, so the charge comes
    # just after the first sampling instant and reaches samples 2 to 16.
    return [(20, 0.0, None, "pedestal"), (20, 0.2e-12, (1, PEAK_OFFSET), "after sample 1")]


def plan_supply(weights):
    return [(20, 0.0, None, "frame")]


def plan_wake(weights):
    k = peak_sample(weights)
    return [
        (20, 0.2e-12, (k, PEAK_OFFSET), "after wake"),
        (20, 0.0, None, "pedestal"),
        (20, 0.2e-12, (k, PEAK_OFFSET), "settled"),
    ]


def plan_stress(weights):
    k = peak_sample(weights)
    return [(20, 0.4e-12, (k, PEAK_OFFSET), "full scale")]


WAKE_DELAY = 2e-6
SUPPLY_EN_OFF = 1.0e-6
# In idle the sequencer opens the boosted switches once every 32 cycles
# (REFRESH_PERIOD of rtl/sequencer.sv).
IDLE_REFRESH_CYCLES = 32

PLANS = {
    "frame": plan_frame,
    "inl": plan_inl,
    "wf": plan_wf,
    "wf_steep": plan_wf_steep,
    "wfsum": plan_wfsum,
    "supply": plan_supply,
    "wake": plan_wake,
    "stress": plan_stress,
}
PLANS.update({f"sweep_{name}_{place}": sweep_plan(place) for name in WEIGHT_SETS for place in SWEEP_PLACES})

# weight set of each bench
BENCH_WEIGHTS = {"wf_steep": "steep"}
BENCH_WEIGHTS.update({f"sweep_steep_{place}": "steep" for place in SWEEP_PLACES})


def bench_weights(bench):
    return read_weights(WEIGHT_SETS[BENCH_WEIGHTS.get(bench, "reference")])


def wake_enable():
    """EN rises once the serial load, made in power-down, is over."""
    return clock_edge(load_end() + 20e-9)


def frames_for(bench, weights=None):
    weights = bench_weights(bench) if weights is None else weights
    first = first_frame_start()
    if bench == "wake":
        first = wake_enable() + WAKE_DELAY
    return schedule(first, PLANS[bench](weights))


# stimulus writer -----------------------------------------------------------

def pwl(points):
    text = []
    for index in range(0, len(points), 4):
        chunk = " ".join(f"{t * 1e9:.4f}n {v}" for t, v in points[index:index + 4])
        text.append(("+ " if index else "") + chunk)
    return "\n".join(text)


def level_pwl(changes, low="0", high="{vddd}", initial=0):
    """PWL of a logic signal from (time, level) changes, with real edges."""
    points = [(0.0, high if initial else low)]
    state = initial
    for time, level in changes:
        if level == state:
            continue
        points.append((time - PIN_EDGE / 2, high if state else low))
        points.append((time + PIN_EDGE / 2, high if level else low))
        state = level
    return points


def serial_load(weights):
    """sck, sdi and sload changes that shift the 16 words in, first sample first,
    sign then code from its top bit. sdi changes with the falling sck edge."""
    bits = []
    for weight in weights:
        code = abs(int(weight))
        bits.append(1 if weight < 0 else 0)
        bits.extend((code >> bit) & 1 for bit in range(5, -1, -1))
    sck, sdi = [], []
    for index, bit in enumerate(bits):
        t0 = LOAD_START + index * SCK_PERIOD
        sdi.append((t0, bit))
        sck.append((t0 + SCK_PERIOD / 2, 1))
        sck.append((t0 + SCK_PERIOD, 0))
    sdi.append((LOAD_START + len(bits) * SCK_PERIOD, 0))
    t_load = LOAD_START + (len(bits) + 1) * SCK_PERIOD
    sload = [(t_load, 1), (t_load + 2 * SCK_PERIOD, 0)]
    return sck, sdi, sload


def charge_source(frames):
    """Triangular current pulses into the pad, 5 ns wide, of the frames' charges."""
    points = [(0.0, 0.0)]
    for frame in frames:
        for inject, charge in zip(frame.injects, frame.charges):
            if not charge:
                continue
            peak = 2 * charge / PULSE_WIDTH
            t0 = inject - PULSE_WIDTH / 2
            points += [(t0, 0.0), (t0 + PULSE_WIDTH / 2, peak), (t0 + PULSE_WIDTH, 0.0)]
    return [(t, f"{v:.6g}") for t, v in points]


def speed_levels(frames):
    """SPEED pin changes: each new mode is set half a frame ahead of its first
    frame (or 20 ns ahead of the first frame), and the sequencer latches it at
    that frame's start. The sequencer leaves reset in the 20 ns mode."""
    changes, mode = [], 20
    for index, frame in enumerate(frames):
        if frame.mode != mode:
            if index:
                previous = frames[index - 1]
                when = previous.start + 0.5 * (previous.end - previous.start)
            else:
                when = frame.start - 20e-9
            changes.append((when, 1 if frame.mode == 160 else 0))
            mode = frame.mode
    return changes


DIGITAL_PINS = ("clk", "rstn", "speed", "start", "sck", "sdi", "sload")
RESET_RELEASE = 10e-9


def pin_changes(bench, weights=None):
    """Level changes of each digital pin, (time, level), and the stop time."""
    weights = bench_weights(bench) if weights is None else weights
    bench_frames = frames_for(bench, weights)
    sck, sdi, sload = serial_load(weights)
    stop = bench_frames[-1].end + 30e-9
    if bench == "supply":
        stop = bench_frames[-1].end + 20e-9 + SUPPLY_EN_OFF
    cycles = int(np.ceil((stop - clock_start()) / CLOCK_PERIOD - 1e-6))
    clock = []
    for cycle in range(cycles):
        rise = clock_start() + cycle * CLOCK_PERIOD
        clock += [(rise, 1), (rise + CLOCK_PERIOD / 2, 0)]
    changes = {
        "clk": clock,
        "rstn": [(RESET_RELEASE, 1)],
        "speed": speed_levels(bench_frames),
        "start": [(bench_frames[0].start - 3e-9, 1), (bench_frames[-1].start + 3e-9, 0)],
        "sck": sck,
        "sdi": sdi,
        "sload": sload,
    }
    return changes, stop


def vectors(changes, initial=0):
    """d_source lines: time, then the state of each digital pin, at every
    change. Times are whole picoseconds, so that changes due together share
    one line."""
    events = {}
    for pin in DIGITAL_PINS:
        state = initial
        for time, level in changes[pin]:
            if level == state:
                continue
            picoseconds = round((time + PIN_DELAY) * 1e12)
            events.setdefault(picoseconds, {})[pin] = level
            state = level
    states = {pin: initial for pin in DIGITAL_PINS}
    lines = ["0.000 " + " ".join(f"{initial}s" for _ in DIGITAL_PINS)]
    for picoseconds in sorted(events):
        if picoseconds <= 0:
            raise ValueError("a digital pin changes at or before time zero")
        states.update(events[picoseconds])
        lines.append(f"{picoseconds / 1000:.3f}e-9 " + " ".join(f"{states[pin]}s" for pin in DIGITAL_PINS))
    return lines


def pin_vectors(bench, weights=None):
    weight_file = WEIGHT_SETS[BENCH_WEIGHTS.get(bench, "reference")].relative_to(ROOT)
    changes, _ = pin_changes(bench, weights)
    head = [f"* {bench} digital pins, generated by benches/frames.py from {weight_file}; do not edit",
            "* time " + " ".join(DIGITAL_PINS)]
    return "\n".join(head + vectors(changes)) + "\n"


def stimulus(bench, weights=None):
    weights = bench_weights(bench) if weights is None else weights
    weight_file = WEIGHT_SETS[BENCH_WEIGHTS.get(bench, "reference")].relative_to(ROOT)
    bench_frames = frames_for(bench, weights)
    _, stop = pin_changes(bench, weights)
    enable, enabled = [], 1
    if bench == "wake":
        enable, enabled = [(wake_enable(), 1)], 0
    if bench == "supply":
        enable = [(bench_frames[-1].end + 20e-9, 0)]
    lines = [
        f"* {bench} stimulus, generated by benches/frames.py from {weight_file}; do not edit",
        f".param tstop={stop * 1e9:.3f}n",
        f"apins [{' '.join(DIGITAL_PINS)}] pins",
        f'.model pins d_source input_file="$ROOT/benches/stim/{bench}.pins"',
        "ven   en       0 pwl(" + pwl(level_pwl(enable, high="{vdd}", initial=enabled)) + ")",
        "iq    0 pad pwl(" + pwl(charge_source(bench_frames)) + ")",
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    out = ROOT / "benches" / "stim"
    out.mkdir(exist_ok=True)
    for bench in PLANS:
        (out / f"{bench}.sp").write_text(stimulus(bench))
        (out / f"{bench}.pins").write_text(pin_vectors(bench))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
