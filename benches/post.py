# ============================================================================
# post.py    figures of a channel bench from its waveform file
# ============================================================================
"""Usage: python3 benches/post.py BENCH [RUN_FOLDER]

Reads BENCH.dat that the deck wrote in the run folder ($SIGNOFF_DIR by default)
and prints the bench's figures as `name = value`.
"""
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import frames  # noqa: E402
import measure  # noqa: E402

# Nominal front end: two real poles of 4.35 ns, fitted within 3 % of the step
# to the x response of a typ frame run; one curve for every corner.
FRONT_END_TAU = 4.35e-9


def cap_size(cell, instance):
    """Nominal value of a cap_cmim instance of a cell, from its drawn w and l."""
    text = (frames.ROOT / "cells" / f"{cell}.spice").read_text()
    match = re.search(rf"^{instance}\s.*\bcap_cmim\b.*$", text, flags=re.M | re.I)
    if not match:
        raise measure.MeasureError(f"no cap_cmim {instance} in cells/{cell}.spice")
    sizes = dict(re.findall(r"\b([wl])\s*=\s*([0-9.]+)u", match.group(0), flags=re.I))
    if set(sizes) != {"w", "l"}:
        raise measure.MeasureError(f"{instance}: w and l in um expected")
    return frames.cmim(float(sizes["w"]), float(sizes["l"]))


def nominal_gain(weights):
    """Differential output per coulomb at the WF peak, from nominal capacitor ratios."""
    feedback = cap_size("csa", "xcf")
    unit = cap_size("caparray", "xup0_0")
    integrator = cap_size("caparray", "xcf_p")
    peak = frames.weighting_function(weights)[frames.peak_sample(weights)]
    return peak * unit / (integrator * feedback)


def supply_voltage():
    return float(os.environ.get("SIGNOFF_VDDD", os.environ.get("SIGNOFF_VDD", "1.2")))


def outputs(table, bench_frames, vddd):
    differential = table["v(outp)"] - table["v(outn)"]
    return [measure.hold_output(table["time"], differential, table["v(valid)"], frame, vddd)
            for frame in bench_frames]


def post_frame(table, weights, vddd):
    bench_frames = frames.frames_for("frame", weights)
    values = dict(zip((f.label for f in bench_frames), outputs(table, bench_frames, vddd)))
    gain = nominal_gain(weights)
    errors = {mode: measure.gain_error_pct(values[f"charge {mode}"], values[f"pedestal {mode}"],
                                           0.2e-12, gain)
              for mode in (20, 160)}
    return {
        "gain_error_pct": measure.worst_abs(errors.values()),
        "gain_error_20_pct": errors[20],
        "gain_error_160_pct": errors[160],
        "pedestal_20_mv": 1e3 * values["pedestal 20"],
        "pedestal_160_mv": 1e3 * values["pedestal 160"],
        "full_scale_v": values["full scale"] - values["pedestal 20"],
    }


def post_inl(table, weights, vddd):
    bench_frames = frames.frames_for("inl", weights)
    values = outputs(table, bench_frames, vddd)
    charges = [frame.charge for frame in bench_frames]
    return {"inl_pct": measure.inl_pct(charges, values, 0.4e-12)}


def post_wf(table, weights, vddd):
    bench_frames = frames.frames_for("wf", weights)
    values = outputs(table, bench_frames, vddd)
    pedestal = values[0]
    peak_frame = bench_frames[1]

    def target(frame):
        instants = [frame.instant(sample) for sample in range(1, 17)]
        return measure.wf_target(weights, instants, frame.inject, FRONT_END_TAU)

    measured = [value - pedestal for value in values[2:]]
    targets = [target(frame) for frame in bench_frames[2:]]
    return {"error_pct": measure.wf_error_pct(measured, targets, values[1] - pedestal,
                                              target(peak_frame))}


def post_wfsum(table, weights, vddd):
    pedestal_frame, charge_frame = frames.frames_for("wfsum", weights)
    integrator = table["v(xch.op)"] - table["v(xch.on)"]
    first = 2

    def partials(frame):
        times = [frame.instant(sample + 1) - 3e-9 for sample in range(first, 16)]
        times.append(frame.hold + 8e-9)
        return np.array([measure.window_mean(table["time"], integrator, t - 1e-9, t)
                         for t in times])

    plateaus = partials(charge_frame) - partials(pedestal_frame)
    instants = [charge_frame.instant(sample) for sample in range(1, 17)]
    targets = measure.partial_targets(weights, instants, charge_frame.inject, FRONT_END_TAU, first)
    return {"error_pct": measure.plateau_error_pct(plateaus, targets)}


def post_supply(table, weights, vddd):
    (frame,) = frames.frames_for("supply", weights)
    time = table["time"]
    total = -(table["i(vdda)"] + table["i(vddd)"])
    off = frame.end + 20e-9
    return {
        "iactive_ua": 1e6 * measure.mean_current(time, total, frame.start, frame.end),
        "ipd_ua": 1e6 * measure.mean_current(time, -table["i(vdda)"],
                                             off + frames.SUPPLY_EN_OFF - 200e-9,
                                             off + frames.SUPPLY_EN_OFF - 10e-9),
    }


def post_wake(table, weights, vddd):
    bench_frames = frames.frames_for("wake", weights)
    woken, pedestal, settled, settled_pedestal = outputs(table, bench_frames, vddd)
    error = 100.0 * ((woken - settled_pedestal) / (settled - settled_pedestal) - 1.0)
    return {"gain_error_pct": abs(error), "gain_error_signed_pct": error,
            "pedestal_shift_mv": 1e3 * (pedestal - settled_pedestal)}


POST = {
    "frame": (post_frame, ("v(outp)", "v(outn)", "v(valid)")),
    "inl": (post_inl, ("v(outp)", "v(outn)", "v(valid)")),
    "wf": (post_wf, ("v(outp)", "v(outn)", "v(valid)")),
    "wfsum": (post_wfsum, ("v(xch.op)", "v(xch.on)")),
    "supply": (post_supply, ("i(vdda)", "i(vddd)")),
    "wake": (post_wake, ("v(outp)", "v(outn)", "v(valid)")),
}


def run_minutes(folder, bench):
    """Minutes from the deck being written to the waveform file being closed:
    the wall time of one single-threaded ngspice run."""
    deck = folder / "run.sp"
    data = folder / f"{bench}.dat"
    if not deck.exists():
        raise measure.MeasureError(f"no run.sp in {folder}")
    return (data.stat().st_mtime - deck.stat().st_mtime) / 60.0


def main(argv):
    if not argv or argv[0] not in POST:
        print(__doc__, file=sys.stderr)
        return 2
    bench = argv[0]
    folder = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    function, columns = POST[bench]
    table = measure.read_wrdata(folder / f"{bench}.dat", columns)
    figures = function(table, frames.read_weights(), supply_voltage())
    figures["run_min"] = run_minutes(folder, bench)
    for name, value in figures.items():
        if not np.isfinite(value):
            raise measure.MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
