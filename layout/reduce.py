"""Merge the parallel devices of an extracted netlist, so that it simulates at the schematic's speed.

Magic writes every finger of a transistor and every unit of the capacitor array as a
device of its own. Parallel MOS fingers of one model and length become one device
with their total width, their finger count and their summed junction geometry, which
the kit's model treats exactly as the fingers. Parallel cap_cmim units become one
device with the same area and perimeter, so the model's area and fringe terms are
unchanged. Wiring capacitors and every other line are kept as they are.
"""

import argparse
import collections
import math
import pathlib
import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)", re.I)


class NetlistError(ValueError):
    """A line of the netlist that can't be read."""


def value(text):
    match = NUMBER.fullmatch(text.strip())
    if match is None:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parameters(fields, number):
    found = {}
    for field in fields:
        if "=" not in field:
            raise NetlistError(f"line {number}: '{field}' is not a parameter")
        name, text = field.split("=", 1)
        found[name.lower()] = value(text)
    return found


def device_parameters(fields, position, nodes, model, number):
    """Parameters of a device line, which must have its nodes and a w and an l."""
    if position != nodes + 1:
        raise NetlistError(f"line {number}: {model} with {position - 1} nodes")
    device = parameters(fields[position + 1:], number)
    if "w" not in device or "l" not in device:
        raise NetlistError(f"line {number}: {model} without w and l")
    return device


def merged_capacitor(units):
    """Width and length of one rectangle with the units' total area and perimeter."""
    area = sum(unit["w"] * unit["l"] for unit in units)
    half_perimeter = sum(unit["w"] + unit["l"] for unit in units)
    discriminant = (half_perimeter / 2) ** 2 - area
    if discriminant < 0:
        raise NetlistError("capacitor units with less perimeter than a square of their area")
    root = math.sqrt(discriminant)
    return half_perimeter / 2 + root, half_perimeter / 2 - root


def reduce(text, cell):
    """The netlist with the parallel devices of subcircuit cell merged, and counts before and after."""
    lines = logical_lines(text)
    output, inside, found = [], False, False
    groups = collections.OrderedDict()
    before = 0
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        lowered = [field.lower() for field in fields]
        if lowered[:1] == [".subckt"] and len(fields) > 1 and lowered[1] == cell:
            inside, found = True, True
            output.append(line)
            continue
        if inside and lowered[:1] == [".ends"]:
            output += merged_lines(groups)
            inside = False
            output.append(line)
            continue
        if inside and fields and lowered[0].startswith("x"):
            model = next((name for name in lowered if name in MOS + ("cap_cmim",)), None)
            if model is not None:
                nodes = 2 if model == "cap_cmim" else 4
                device = device_parameters(fields, lowered.index(model), nodes, model, number)
                if model == "cap_cmim":
                    key = ("cap", fields[1], fields[2])
                else:
                    drain, gate, source, bulk = fields[1:5]
                    ends = tuple(sorted((drain, source)))
                    key = ("mos", model, ends[0], gate, ends[1], bulk, round(device["l"] * 1e9))
                groups.setdefault(key, []).append(device)
                before += 1
                continue
        output.append(line)
    if not found:
        raise NetlistError(f"no subcircuit {cell}")
    if inside:
        raise NetlistError(f"subcircuit {cell} has no .ends")
    return "\n".join(output) + "\n", before, len(groups)


def merged_lines(groups):
    lines = []
    for index, (key, devices) in enumerate(groups.items()):
        if key[0] == "cap":
            width, length = merged_capacitor(devices)
            lines.append(f"Xmerged{index} {key[1]} {key[2]} cap_cmim w={width:.9g} l={length:.9g}")
            continue
        _, model, drain, gate, source, bulk, _ = key
        fingers = sum(int(round(device.get("ng", 1))) for device in devices)
        width = sum(device["w"] for device in devices)
        geometry = " ".join(f"{name}={sum(device.get(name, 0.0) for device in devices):.9g}"
                            for name in ("ad", "as", "pd", "ps"))
        lines.append(f"Xmerged{index} {drain} {gate} {source} {bulk} {model} w={width:.9g} "
                     f"l={devices[0]['l']:.9g} ng={fingers} {geometry} pre_layout=0")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=pathlib.Path, help="flat extracted netlist")
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--cell", default="int1")
    args = parser.parse_args(argv)
    try:
        if not args.netlist.is_file():
            raise NetlistError(f"{args.netlist}: no such file")
        text, before, after = reduce(args.netlist.read_text(), args.cell.lower())
    except NetlistError as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"reduce: {before} devices of {args.cell} merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
