#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist"""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.I)
SUMMED = ("w", "ng", "ad", "as", "pd", "ps")


class MergeError(Exception):
    """A netlist line that cannot be read as a device of the kit."""


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"not a number: {text!r}")
    number, suffix = match.groups()
    return float(number) * SCALE.get((suffix or "").lower(), 1.0)


def parse_mos(fields):
    """Instance name, drain, gate, source, bulk, model and parameters of one MOS line."""
    if len(fields) < 6:
        raise MergeError(f"short MOS line: {' '.join(fields)}")
    name, drain, gate, source, bulk, model = fields[:6]
    parameters = {}
    for item in fields[6:]:
        if "=" not in item:
            raise MergeError(f"parameter without a value in {name}: {item!r}")
        key, text = item.split("=", 1)
        parameters[key.lower()] = text
    if "w" not in parameters or "l" not in parameters:
        raise MergeError(f"{name} has no w or l")
    if parameters.get("m", "1") not in ("1", "1.0"):
        raise MergeError(f"{name} has m={parameters['m']}, which a merge would hide")
    return name, drain, gate, source, bulk, model, parameters


def merge(lines, units=None):
    """Lines of the netlist with every group of parallel MOS fingers written as one device.

    Fingers are parallel where model, gate, bulk, finger width, length and every other parameter
    agree and the drain and source join the same two nets in either order. Widths, fingers, junction
    areas and perimeters add up, each area staying with its own net. units maps a gate net to
    the fingers of one drawn unit, and fingers on that gate are merged unit by unit.
    """
    units = {net.lower(): count for net, count in (units or {}).items()}
    output = []
    groups = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "xX" or len(fields) < 6 or fields[5].lower() not in MOS_MODELS:
            output.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = parse_mos(fields)
        others = tuple(sorted((key, text) for key, text in parameters.items() if key not in SUMMED + ("m",)))
        fingers = int(round(value(parameters.get("ng", "1"))))
        finger_width = f"{value(parameters['w']) / fingers:.6g}"
        key = (model.lower(), gate, bulk, frozenset((drain, source)), finger_width, others)
        group = groups.get(key)
        unit = units.get(gate.lower())
        if group is not None and unit and group["ng"] + fingers > unit:
            group = None
        if group is None:
            group = {"name": name, "drain": drain, "source": source, "others": others, "model": model,
                     "gate": gate, "bulk": bulk, "w": 0.0, "ng": 0, "area": {}, "perimeter": {}}
            groups[key] = group
            output.append(group)
        group["w"] += value(parameters["w"])
        group["ng"] += fingers
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + value(parameters.get(area, "0"))
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + value(parameters.get(perimeter, "0"))

    merged = []
    for item in output:
        if isinstance(item, str):
            merged.append(item)
            continue
        drain, source = item["drain"], item["source"]
        share = 0.5 if drain == source else 1.0
        sizes = {
            "w": f"{item['w']:.6g}",
            "ng": str(item["ng"]),
            "ad": f"{share * item['area'][drain]:.6g}",
            "as": f"{share * item['area'][source]:.6g}",
            "pd": f"{share * item['perimeter'][drain]:.6g}",
            "ps": f"{share * item['perimeter'][source]:.6g}",
        }
        parameters = " ".join(f"{key}={text}" for key, text in list(sizes.items()) + list(item["others"]))
        merged.append(f"{item['name']} {drain} {item['gate']} {source} {item['bulk']} {item['model']} {parameters}")
    return merged


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    parser.add_argument("--unit", action="append", default=[], metavar="NET=FINGERS",
                        help="merge the fingers on gate NET in drawn units of FINGERS")
    args = parser.parse_args(argv)

    units = {}
    for item in args.unit:
        net, _, count = item.partition("=")
        if not net or not count.isdigit() or int(count) < 1:
            print(f"merge_fingers: --unit {item!r} is not NET=FINGERS", file=sys.stderr)
            return 1
        units[net] = int(count)

    try:
        text = args.source.read_text()
    except OSError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        print(f"merge_fingers: {args.source} has continuation lines, which this script does not read", file=sys.stderr)
        return 1
    try:
        merged = merge(lines, units)
    except MergeError as error:
        print(f"merge_fingers: {args.source}: {error}", file=sys.stderr)
        return 1
    before = sum(1 for line in lines if line.split() and line.split()[0][0] in "xX")
    after = sum(1 for line in merged if line.split() and line.split()[0][0] in "xX")
    header = f"* Generated by tools/merge_fingers.py from {args.source}: parallel fingers merged"
    args.target.write_text("\n".join([header] + merged) + "\n")
    print(f"merge_fingers: {before} instances in, {after} out, written to {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
