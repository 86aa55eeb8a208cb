#!/usr/bin/env python3
"""Extracted netlist of a drawn core, reduced for the benches"""

import argparse
import re
import sys
from collections import OrderedDict

# Magic writes every gate finger as its own device. The fingers of one drawn device are in
# parallel, and each costs a full PSP evaluation a time point, so they are merged back into
# one device with ng fingers, as the schematic has it.
#
# A device with every terminal on one net (a dummy at a row's end) carries nothing, and an
# HBT with no bias makes the first Newton step singular, so it is left out.
#
# Floating metal and couplings of a few aF fill the circuit matrix and cost more time than
# they carry capacitance. Floating metal is replaced by its series capacitance to ground, and
# couplings below GROUND_BELOW go to ground at both ends. Every other capacitor and device is
# kept as Magic wrote it.
MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+_[np]mos)\s+(.*)$", re.I)
SIZE = re.compile(r"(\w+)=([-+0-9.eE]+)([a-z]*)")
SCALE = {"": 1.0, "u": 1e-6, "p": 1e-12, "n": 1e-9, "f": 1e-15, "m": 1e-3}
CAP = re.compile(r"^(C\S+)\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)([a-z]*)\s*$", re.I)
FLOATING = re.compile(r"^Rfloat\S*\s+(\S+)\s+\S+\s+\S+\s*$", re.I)
GROUND = ("vss", "0")
GROUND_BELOW = 0.1e-15


def value(text, unit):
    return float(text) * SCALE[unit.lower()]


def drop_shorted(lines):
    """Devices whose terminals all sit on one net, which LVS drops as well."""
    kept, dropped = [], 0
    for line in lines:
        fields = line.split()
        if line[:1] in "Xx" and len(fields) > 2:
            first_parameter = next((i for i, f in enumerate(fields) if "=" in f), len(fields))
            nodes = fields[1:first_parameter - 1]
            if len(nodes) > 1 and len(set(nodes)) == 1:
                dropped += 1
                continue
        kept.append(line)
    return kept, dropped


def decouple(lines, ground_below):
    """Floating nets to series capacitance at ground, small couplings to ground at both ends."""
    floating = {m[1] for m in map(FLOATING.match, lines) if m}
    caps, kept = [], []
    for line in lines:
        match = CAP.match(line)
        if match:
            caps.append((match[1], match[2], match[3], value(match[4], match[5])))
        elif not FLOATING.match(line):
            kept.append(line)
    total = {}
    for _, first, second, farads in caps:
        for net in (first, second):
            total[net] = total.get(net, 0.0) + farads
    result, counts = [], {"floating": len(floating), "grounded": 0}
    for name, first, second, farads in caps:
        if first in floating and second in floating:
            continue
        if first in floating or second in floating:
            piece, net = (first, second) if first in floating else (second, first)
            if net in GROUND:
                continue
            rest = total[piece] - farads
            result.append((name, net, "vss", farads * rest / (farads + rest)))
            continue
        if farads < ground_below and first not in GROUND and second not in GROUND:
            counts["grounded"] += 1
            result += [(name + "a", first, "vss", farads), (name + "b", second, "vss", farads)]
            continue
        result.append((name, first, second, farads))
    end = max(i for i, line in enumerate(kept) if line.lower().startswith(".ends"))
    lines = kept[:end] + [f"{n} {a} {b} {f:.6g}" for n, a, b, f in result] + kept[end:]
    return lines, counts


def merge(lines):
    groups = OrderedDict()
    out = []
    for line in lines:
        match = MOS.match(line)
        if not match:
            out.append(line)
            continue
        name, drain, gate, source, body, model, rest = match.groups()
        sizes = {key: value(number, unit) for key, number, unit in SIZE.findall(rest)}
        extra = " ".join(f"{k}={v}" for k, v in re.findall(r"(\w+)=([^\s]+)", rest)
                         if k not in ("w", "l", "ad", "as", "pd", "ps", "ng"))
        ends = tuple(sorted((drain, source)))
        key = (ends, gate, body, model, round(sizes["l"] * 1e9), extra)
        group = groups.setdefault(key, {"name": name, "w": 0.0, "ng": 0, "area": {}, "perimeter": {}})
        if not group["area"]:
            out.append(key)
        group["w"] += sizes["w"]
        group["ng"] += int(sizes.get("ng", 1))
        for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][node] = group["area"].get(node, 0.0) + sizes.get(area, 0.0)
            group["perimeter"][node] = group["perimeter"].get(node, 0.0) + sizes.get(perimeter, 0.0)
    text = []
    merged = 0
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        group = groups[item]
        (drain, source), gate, body, model, length, extra = item
        merged += 1
        text.append(
            f"{group['name']} {drain} {gate} {source} {body} {model} w={group['w'] * 1e6:.6g}u "
            f"l={length / 1000:.6g}u ng={group['ng']} "
            f"ad={group['area'].get(drain, 0) * 1e12:.6g}p pd={group['perimeter'].get(drain, 0) * 1e6:.6g}u "
            f"as={group['area'].get(source, 0) * 1e12:.6g}p ps={group['perimeter'].get(source, 0) * 1e6:.6g}u"
            + (f" {extra}" if extra else ""))
    fingers = sum(g["ng"] for g in groups.values())
    return text, fingers, merged


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Magic's netlist, such as build/extracted/det_core.spice")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    with open(args.netlist) as handle:
        lines = handle.read().splitlines()
    if not any(MOS.match(line) for line in lines):
        sys.exit(f"reduce: {args.netlist} has no MOS device")
    lines, shorted = drop_shorted(lines)
    lines, counts = decouple(lines, GROUND_BELOW)
    text, fingers, merged = merge(lines)
    header = (f"* reduced by layout/reduce.py from {args.netlist}: {fingers} MOS fingers into {merged} devices, "
              f"{counts['floating']} floating nets and {counts['grounded']} couplings under "
              f"{GROUND_BELOW * 1e15:g} fF to ground, {shorted} shorted devices left out")
    with open(args.out, "w") as handle:
        handle.write("\n".join([header] + text) + "\n")
    print(header[2:])


if __name__ == "__main__":
    main()
