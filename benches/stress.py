# ============================================================================
# stress.py    terminal-pair voltages of the bootstrapped switches
# ============================================================================
"""Usage: python3 benches/stress.py [RUN_FOLDER]
       python3 benches/stress.py --nodes

Reads stress.dat that the stress deck wrote in the run folder ($SIGNOFF_DIR by
default) and prints the largest gate-source, gate-drain and drain-source
voltage over the frame. --nodes prints the vectors that the deck must save.
"""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import frames  # noqa: E402
import measure  # noqa: E402

HARNESS = frames.ROOT / "benches" / "harness.sp"
CELLS = frames.ROOT / "cells"
GROUND = "0"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# switch groups: instance path from the top, and how their devices are chosen
CAPARRAY_PATH = ("xch", "xcore", "xarray")
CAPARRAY_SWITCHES = ("top_p", "top_n", "short", "reset")
CSA_PATH = ("xch", "xcsa")
CSA_BOOSTER = ("xrs", "xnap1", "xnap2", "xnan1", "xnan2", "xbvp", "xbvn", "xbc", "xbp", "xbu",
               "xbn", "xbi", "xbb", "xbh", "xbg1", "xbg2", "xby1p", "xby1n", "xby2p", "xby2n",
               "xby3p", "xby3n")
MAIN_SWITCHES = ("xs_top_p", "xs_top_n", "xs_short", "xs_reset", "xrs")

PAIRS = (("vgs", "g", "s"), ("vgd", "g", "d"), ("vds", "d", "s"))


# netlist reading -----------------------------------------------------------

def spice_lines(text):
    """Logical lines of a SPICE file: continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise measure.MeasureError("continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def instance_terms(tokens):
    """Nodes and model of an x line: tokens up to the first parameter."""
    names = [token for token in tokens[1:] if "=" not in token]
    if len(names) < 2:
        raise measure.MeasureError(f"instance {tokens[0]} has no nodes")
    return [name.lower() for name in names[:-1]], names[-1].lower()


def read_netlist(texts):
    """Subcircuits ({name: (ports, {instance: (nodes, model)})}) and the top
    level instances of a set of SPICE files."""
    subcircuits, top = {}, {}
    for text in texts:
        current = None
        for line in spice_lines(text):
            tokens = line.split()
            head = tokens[0].lower()
            if head == ".subckt":
                ports = [token.lower() for token in tokens[2:] if "=" not in token]
                current = (ports, {})
                subcircuits[tokens[1].lower()] = current
            elif head == ".ends":
                current = None
            elif head.startswith("x"):
                (current[1] if current else top)[head] = instance_terms(tokens)
    return subcircuits, top


def project_netlist():
    texts = [HARNESS.read_text()] + [path.read_text() for path in sorted(CELLS.glob("*.spice"))]
    return read_netlist(texts)


def flat_nets(subcircuits, top, path):
    """Map from the local nets of the cell at an instance path to the names
    that ngspice gives them in the whole deck."""
    nets, prefix, level = {}, "", top
    for instance in path:
        if instance not in level:
            raise measure.MeasureError(f"no instance {prefix}{instance}")
        nodes, model = level[instance]
        if model not in subcircuits:
            raise measure.MeasureError(f"{prefix}{instance}: no subcircuit {model}")
        ports, children = subcircuits[model]
        if len(ports) != len(nodes):
            raise measure.MeasureError(f"{prefix}{instance}: {len(nodes)} nodes for {len(ports)} ports")
        outer = {port: nets.get(node, prefix + node) for port, node in zip(ports, nodes)}
        prefix = f"{prefix}{instance}."
        nets, level = outer, children
    return nets, prefix, level


def flat_net(nets, prefix, node):
    name = nets.get(node, prefix + node)
    return GROUND if name in ("0", "gnd") else name


def switch_devices(subcircuits=None, top=None):
    """Every MOS of the bootstrapped switches: {label: {terminal: deck net}}."""
    if subcircuits is None:
        subcircuits, top = project_netlist()
    devices = {}

    def add(path, names):
        nets, prefix, instances = flat_nets(subcircuits, top, path)
        for name in names:
            if name not in instances:
                raise measure.MeasureError(f"no device {prefix}{name}")
            nodes, model = instances[name]
            if model not in MOS_MODELS or len(nodes) != 4:
                raise measure.MeasureError(f"{prefix}{name} is not a MOS")
            devices[prefix + name] = {terminal: flat_net(nets, prefix, node)
                                      for terminal, node in zip("dgsb", nodes)}

    nets, prefix, instances = flat_nets(subcircuits, top, CAPARRAY_PATH)
    for switch in CAPARRAY_SWITCHES:
        names = [name for name, (_, model) in instances.items()
                 if name.endswith("_" + switch) and model in MOS_MODELS]
        if not any(name.startswith("xs_") for name in names):
            raise measure.MeasureError(f"no main device of switch {switch}")
        add(CAPARRAY_PATH, names)
    add(CSA_PATH, CSA_BOOSTER)
    return devices


def needed_vectors(devices):
    nodes = {net for terminals in devices.values() for net in terminals.values()}
    return sorted(f"v({net})" for net in nodes if net != GROUND)


# stress ---------------------------------------------------------------------

def node_voltage(table, net):
    if net == GROUND:
        return np.zeros_like(table["time"])
    key = f"v({net})"
    if key not in table:
        raise measure.MeasureError(f"missing vector {key}")
    return table[key]


def pair_stress(table, devices, start, stop):
    """Largest voltage of each pair kind over a window: {kind: (volts, device)},
    with "vgb" for the gate-bulk voltage of the main switches."""
    time = table["time"]
    inside = (time >= start) & (time <= stop)
    if start < time[0] or stop > time[-1] or inside.sum() < 2:
        raise measure.MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the data")
    worst = {}

    def keep(kind, value, label):
        if not np.isfinite(value):
            raise measure.MeasureError(f"{label}: {kind} is not finite")
        if kind not in worst or value > worst[kind][0]:
            worst[kind] = (value, label)

    for label, terminals in devices.items():
        volts = {terminal: node_voltage(table, net)[inside] for terminal, net in terminals.items()}
        for kind, first, second in PAIRS:
            keep(kind, float(np.max(np.abs(volts[first] - volts[second]))), label)
        if label.rsplit(".", 1)[-1] in MAIN_SWITCHES:
            keep("vgb", float(np.max(np.abs(volts["g"] - volts["b"]))), label)
    if not worst:
        raise measure.MeasureError("no devices to judge")
    return worst


def figures(worst):
    overall = max((worst[kind] for kind, _, _ in PAIRS), key=lambda item: item[0])
    return {
        "stress_vgs_v": worst["vgs"][0],
        "stress_vgd_v": worst["vgd"][0],
        "stress_vds_v": worst["vds"][0],
        "stress_v": overall[0],
        "switch_vgb_v": worst["vgb"][0],
    }


def main(argv):
    devices = switch_devices()
    if argv and argv[0] == "--nodes":
        print(" ".join(needed_vectors(devices)))
        return 0
    folder = pathlib.Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    table = measure.read_wrdata(folder / "stress.dat", needed_vectors(devices))
    (frame,) = frames.frames_for("stress")
    worst = pair_stress(table, devices, frame.start, frame.end)
    for kind, (value, label) in sorted(worst.items()):
        print(f"largest {kind}: {value:.4f} V at {label}")
    for name, value in figures(worst).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
