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

# Nominal front end: two poles of 5.49 ns natural time constant and 0.684
# damping, fitted within 3.3 % of the step to the shares that a wf_steep run
# at typ delivered at its sampling instants; one curve for every corner.
FRONT_END_TAU = 5.49e-9
FRONT_END_DAMPING = 0.684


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


def integrator_partials(table, frame, first, last=16):
    """Integrator output op - on after transfers first..last of a frame. Each is
    read in the next phase 1, before its sampling instant; the last transfer is
    read in the hold."""
    integrator = table["v(xch.op)"] - table["v(xch.on)"]
    times = [frame.instant(sample + 1) - 3e-9 for sample in range(first, min(last, 15) + 1)]
    if last == 16:
        times.append(frame.hold + 8e-9)
    return np.array([measure.window_mean(table["time"], integrator, t - 1e-9, t) for t in times])


def instants(frame):
    return [frame.instant(sample) for sample in range(1, 17)]


def post_frame(table, weights, vddd):
    bench_frames = frames.frames_for("frame", weights)
    by_label = {frame.label: frame for frame in bench_frames}
    values = dict(zip(by_label, outputs(table, bench_frames, vddd)))
    gain = nominal_gain(weights)
    charges = {160: 0.4e-12, 20: 0.2e-12}
    errors = {mode: measure.gain_error_pct(values[f"charge {mode}"], values[f"pedestal {mode}"],
                                           charges[mode], gain)
              for mode in (20, 160)}

    # Each charge frame is the first after a SPEED change. Its integrator
    # steps before the charge arrives must match the next frame's pedestal.
    before = frames.peak_sample(weights) - 1
    full_scale = 0.4e-12 * gain
    change = {}
    for mode in (20, 160):
        first = integrator_partials(table, by_label[f"charge {mode}"], 1, before)
        settled = integrator_partials(table, by_label[f"pedestal {mode}"], 1, before)
        change[mode] = 100.0 * float(np.max(np.abs(first - settled))) / full_scale

    slow = by_label["charge 160"]
    window = (table["time"] >= slow.window) & (table["time"] <= slow.hold)
    if window.sum() < 10:
        raise measure.MeasureError("too few points in the 160 ns mode window")
    return {
        "gain_error_pct": measure.worst_abs(errors.values()),
        "gain_error_20_pct": errors[20],
        "gain_error_160_pct": errors[160],
        "speed_change_pct": max(change.values()),
        "speed_change_20_pct": change[20],
        "speed_change_160_pct": change[160],
        "pedestal_20_mv": 1e3 * values["pedestal 20"],
        "pedestal_160_mv": 1e3 * values["pedestal 160"],
        "full_scale_v": values["charge 160"] - values["pedestal 160"],
        "s_min_160_v": float(np.min(table["v(xch.s)"][window])),
    }


def post_inl(table, weights, vddd):
    bench_frames = frames.frames_for("inl", weights)
    values = outputs(table, bench_frames, vddd)
    charges = [frame.charge for frame in bench_frames]
    return {"inl_pct": measure.inl_pct(charges, values, 0.4e-12)}


def post_wf(table, weights, vddd, bench="wf"):
    """WF error of every charge frame, at the output and at each of the 16
    integrator partial sums, against targets from the programmed weights and
    the nominal front end; the peak frame sets the scale."""
    bench_frames = frames.frames_for(bench, weights)
    values = outputs(table, bench_frames, vddd)
    pedestal = bench_frames[0]
    pedestal_partials = integrator_partials(table, pedestal, 1)
    measured_out, target_out, measured_partials, target_partials = [], [], [], []
    peak_charge = bench_frames[1].charge
    for frame, value in zip(bench_frames[1:], values[1:]):
        targets = sum(charge / peak_charge
                      * measure.partial_targets(weights, instants(frame), inject, FRONT_END_TAU, 1,
                                                FRONT_END_DAMPING)
                      for inject, charge in zip(frame.injects, frame.charges))
        measured_out.append(value - values[0])
        target_out.append(targets[-1])
        measured_partials.extend(integrator_partials(table, frame, 1) - pedestal_partials)
        target_partials.extend(targets)
    output_error = measure.wf_error_pct(measured_out, target_out, measured_out[0], target_out[0])
    partial_error = measure.wf_error_pct(measured_partials, target_partials,
                                         measured_partials[15], target_out[0])
    figures = {"error_pct": max(output_error, partial_error),
               "output_error_pct": output_error,
               "partial_error_pct": partial_error}
    if bench.startswith("sweep_"):
        # worst point of the sweep, as its offset from the sampling instant
        per_frame = [max(measure.wf_error_pct(measured_out[index:index + 1], target_out[index:index + 1],
                                              measured_out[0], target_out[0]),
                         measure.wf_error_pct(measured_partials[16 * index:16 * index + 16],
                                              target_partials[16 * index:16 * index + 16],
                                              measured_partials[15], target_out[0]))
                     for index in range(len(measured_out))]
        worst = 1 + int(np.argmax(per_frame[1:]))
        place = frames.SWEEP_PLACES[bench.rsplit("_", 1)[1]](weights)
        offsets = [1e9 * (frame.inject - frame.instant(place)) for frame in bench_frames[1:]]
        figures["worst_offset_ns"] = offsets[worst]
        figures["worst_point_pct"] = per_frame[worst]
        for offset, error in zip(offsets[1:], per_frame[1:]):
            figures[f"point_{'m' if offset < 0 else 'p'}{abs(round(offset)):02d}ns_pct"] = error
    return figures


def post_wf_steep(table, weights, vddd):
    return post_wf(table, weights, vddd, bench="wf_steep")


def sweep_post(bench):
    def post(table, weights, vddd):
        return post_wf(table, weights, vddd, bench=bench)
    return post


def post_wfsum(table, weights, vddd):
    bench_frames = frames.frames_for("wfsum", weights)
    pedestal_frame, charge_frame = bench_frames
    first = 2
    plateaus = (integrator_partials(table, charge_frame, first)
                - integrator_partials(table, pedestal_frame, first))
    targets = measure.partial_targets(weights, instants(charge_frame), charge_frame.inject,
                                      FRONT_END_TAU, first, FRONT_END_DAMPING)

    # gain of the output against the nominal capacitor ratios, with the
    # share that the nominal front end delivers
    pedestal, charged = outputs(table, bench_frames, vddd)
    unit_gain = nominal_gain(weights) / frames.weighting_function(weights)[frames.peak_sample(weights)]
    gain = measure.gain_error_pct(charged, pedestal, charge_frame.charge, unit_gain * targets[-1])
    return {"error_pct": measure.plateau_error_pct(plateaus, targets), "gain_error_pct": gain}


def post_supply(table, weights, vddd):
    (frame,) = frames.frames_for("supply", weights)
    time = table["time"]
    total = -(table["i(vdda)"] + table["i(vddd)"])
    off = frame.end + 20e-9
    # In power-down the clock keeps the CMFB phases toggling and opens the
    # boosted switches once every 32 cycles, so the current is a train of
    # spikes; its mean is taken over one whole period of that pattern.
    last = off + frames.SUPPLY_EN_OFF - 10e-9
    return {
        "iactive_ua": 1e6 * measure.mean_current(time, total, frame.start, frame.end),
        "ipd_ua": 1e6 * measure.mean_current(time, -table["i(vdda)"],
                                             last - frames.IDLE_REFRESH_CYCLES * frames.CLOCK_PERIOD, last),
    }


def post_wake(table, weights, vddd):
    bench_frames = frames.frames_for("wake", weights)
    woken, pedestal, settled = outputs(table, bench_frames, vddd)
    error = 100.0 * ((woken - pedestal) / (settled - pedestal) - 1.0)
    return {"gain_error_pct": abs(error), "gain_error_signed_pct": error}


OUTPUTS = ("v(outp)", "v(outn)", "v(valid)")
INTEGRATOR = ("v(xch.op)", "v(xch.on)")

POST = {
    "frame": (post_frame, OUTPUTS + INTEGRATOR + ("v(xch.s)",)),
    "inl": (post_inl, OUTPUTS),
    "wf": (post_wf, OUTPUTS + INTEGRATOR),
    "wf_steep": (post_wf_steep, OUTPUTS + INTEGRATOR),
    "wfsum": (post_wfsum, OUTPUTS + INTEGRATOR),
    "supply": (post_supply, ("i(vdda)", "i(vddd)")),
    "wake": (post_wake, OUTPUTS),
}
POST.update({bench: (sweep_post(bench), OUTPUTS + INTEGRATOR) for bench in frames.PLANS if bench.startswith("sweep_")})


def cpu_minutes(folder):
    """CPU minutes of the ngspice run, from the analysis time that the deck's
    rusage line writes into its log."""
    log = folder / "run.log"
    if not log.exists():
        raise measure.MeasureError(f"no run.log in {folder}")
    found = re.findall(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", log.read_text(errors="replace"),
                       flags=re.M)
    if not found:
        raise measure.MeasureError(f"{log} gives no analysis time")
    return float(found[-1]) / 60.0


def main(argv):
    if not argv or argv[0] not in POST:
        print(__doc__, file=sys.stderr)
        return 2
    bench = argv[0]
    folder = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    function, columns = POST[bench]
    table = measure.read_wrdata(folder / f"{bench}.dat", columns)
    figures = function(table, frames.bench_weights(bench), supply_voltage())
    figures["cpu_min"] = cpu_minutes(folder)
    for name, value in figures.items():
        if not np.isfinite(value):
            raise measure.MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
