#!/usr/bin/env python3
# ============================================================================
# merge.py    joins the extracted fingers of each device
# ============================================================================
# Usage: merge.py EXTRACTED.spice MERGED.spice
#
# Magic writes one MOS per finger. Fingers that share gate, bulk, length and
# the same pair of diffusion nets are one device of the schematic: they are
# written back as one instance with the summed width, ng and diffusion
# areas and perimeters, so each device keeps the kit's multi-finger model
# and the runs keep the schematic's device count. Capacitors and every other
# line pass unchanged.
import re
import sys
from collections import OrderedDict

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * SI.get(match.group(2), 1.0)


def merge(lines):
    devices = OrderedDict()
    out = []
    for line in lines:
        words = line.split()
        if len(words) < 6 or words[0][0] not in "Xx" or not re.fullmatch(r"sg13_(lv|hv)_[np]mos", words[5]):
            out.append(line)
            continue
        name, d, g, s, b, model = words[:6]
        params = dict(word.split("=", 1) for word in words[6:])
        if "ng" in params and params["ng"] != "1":
            raise ValueError(f"{name}: already has {params['ng']} fingers")
        key = (model, g, b, params["l"], tuple(sorted((d, s))))
        area_d, area_s = value(params["ad"]), value(params["as"])
        perim_d, perim_s = value(params["pd"]), value(params["ps"])
        if (d, s) != key[4]:
            area_d, area_s, perim_d, perim_s = area_s, area_d, perim_s, perim_d
        if key not in devices:
            devices[key] = {"name": name, "w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0,
                            "rest": {k: v for k, v in params.items() if k not in ("w", "l", "ad", "as", "pd", "ps")}}
            out.append(key)
        dev = devices[key]
        dev["w"] += value(params["w"])
        dev["ng"] += 1
        dev["ad"] += area_d
        dev["as"] += area_s
        dev["pd"] += perim_d
        dev["ps"] += perim_s
    text = []
    for item in out:
        if isinstance(item, tuple):
            dev = devices[item]
            model, g, b, length, (d, s) = item
            rest = " ".join(f"{k}={v}" for k, v in dev["rest"].items())
            text.append(f"{dev['name']} {d} {g} {s} {b} {model} w={dev['w'] * 1e6:.6g}u l={length} ng={dev['ng']}"
                        f" ad={dev['ad'] * 1e12:.6g}p as={dev['as'] * 1e12:.6g}p"
                        f" pd={dev['pd'] * 1e6:.6g}u ps={dev['ps'] * 1e6:.6g}u {rest}".rstrip())
        else:
            text.append(item)
    return text


def main(source, target):
    with open(source) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"{source}: no subcircuit")
    with open(target, "w") as handle:
        handle.write("\n".join(merge(lines)) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: merge.py EXTRACTED.spice MERGED.spice")
    main(*sys.argv[1:])
