"""SPICE subcircuit of the flow's synthesis netlist, made of the kit's standard cells.

    python3 flow/spice.py RUN/results/ihp-sg13g2/mode_ctrl/base/1_2_yosys.v --out ip/mode_ctrl.spice
"""

import argparse
import os
import re
import sys
from pathlib import Path

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)(?:\s*\[\d+\])?"


class ConversionError(Exception):
    pass


def default_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ConversionError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def read_cells(text):
    """Pin order of every .subckt in the kit's cell netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    return cells


def spice_name(name):
    """A Verilog identifier as a SPICE node or instance name."""
    name = re.sub(r"\s+", "", name.lstrip("\\"))
    name = re.sub(r"[^\w]", "_", name)
    if not name.strip("_"):
        raise ConversionError("an identifier has no usable character")
    # a bare number would be a node of the deck's own, 0 being ground
    return "n" + name if name.isdigit() else name


def statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    # an escaped identifier may hold ';' or '(' and ends at white space
    escaped = {}

    def hide(match):
        key = f"__escaped{len(escaped)}__"
        escaped[key] = match.group(0)
        return key + " "

    text = re.sub(r"\\\S+", hide, text)
    for statement in text.split(";"):
        statement = " ".join(statement.split())
        for key, value in escaped.items():
            statement = statement.replace(key, value)
        if statement:
            yield statement


class Nets:
    """Nets joined by assign statements, each named by a port where it has one."""

    def __init__(self, ports):
        self.parent = {}
        self.ports = set(ports)

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            net = self.parent[net]
        return net

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        if first in self.ports and second in self.ports:
            raise ConversionError(f"ports {first} and {second} are one net")
        if second in self.ports:
            first, second = second, first
        self.parent[second] = first


def convert(netlist, cells, source):
    """The subcircuit text of a flat gate-level netlist of the kit's cells."""
    module = None
    ports = []
    assigns = []
    instances = []
    for statement in statements(netlist):
        if statement.startswith("module "):
            if module is not None:
                raise ConversionError("the netlist holds more than one module")
            match = re.fullmatch(r"module (\S+?) ?\((.*)\)", statement)
            if not match:
                raise ConversionError(f"unparsed module line: {statement}")
            module = match.group(1)
            ports = [spice_name(port) for port in match.group(2).split(",") if port.strip()]
        elif statement.startswith(("input ", "output ", "inout ")):
            if re.search(r"\[\s*\d+\s*:\s*\d+\s*\]", statement):
                raise ConversionError(f"bus ports are not handled: {statement}")
        elif statement.startswith("wire ") or statement == "endmodule":
            continue
        elif statement.startswith("assign "):
            match = re.fullmatch(rf"assign ({IDENTIFIER}) ?= ?(.+)", statement)
            if not match:
                raise ConversionError(f"unparsed assign: {statement}")
            if re.fullmatch(r"\d*'[bhd][0-9a-fA-FxXzZ]+", match.group(2)):
                raise ConversionError(f"constant without a tie cell: {statement}")
            if not re.fullmatch(IDENTIFIER, match.group(2)):
                raise ConversionError(f"unparsed assign: {statement}")
            assigns.append((spice_name(match.group(1)), spice_name(match.group(2))))
        else:
            match = re.fullmatch(rf"(\S+) ({IDENTIFIER}) ?\((.*)\)", statement)
            if not match:
                raise ConversionError(f"unparsed statement: {statement}")
            cell, name, body = match.groups()
            pins = {}
            for pin, net in re.findall(r"\.(\w+) ?\(([^()]*)\)", body):
                if not net.strip():
                    continue
                if re.fullmatch(r"\d*'[bhd][0-9a-fA-FxXzZ]+", net.strip()):
                    raise ConversionError(f"constant on {name}.{pin} without a tie cell")
                pins[pin] = spice_name(net)
            instances.append((cell, spice_name(name), pins))
    if module is None:
        raise ConversionError("no module in the netlist")

    nets = Nets(ports)
    for first, second in assigns:
        nets.join(first, second)

    lines = [
        f"* Generated by flow/spice.py from {source}; do not edit.",
        "* Regenerate it from the flow's synthesis netlist after every change of the RTL.",
        "* The routed layout adds port and clock-tree buffers that this netlist leaves out.",
        "",
        f".subckt {module} {' '.join(ports)} vdd vss",
    ]
    seen = set()
    for cell, name, pins in instances:
        if cell not in cells:
            raise ConversionError(f"cell {cell} of instance {name} is not in the kit's cell netlist")
        if name in seen:
            raise ConversionError(f"two instances are named {name}")
        seen.add(name)
        nodes = []
        for pin in cells[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in pins:
                nodes.append(nets.find(pins[pin]))
            else:
                raise ConversionError(f"pin {pin} of {name} ({cell}) is not connected")
        extra = set(pins) - set(cells[cell])
        if extra:
            raise ConversionError(f"{name} ({cell}) has no pin {', '.join(sorted(extra))}")
        lines.append(f"x{name} {' '.join(nodes)} {cell}")
    lines += [f".ends {module}", ""]
    return "\n".join(lines)


def source_label(path):
    """The netlist named from its run's results folder, with the synthesiser's version."""
    path = Path(path).resolve()
    parts = path.parts
    label = "/".join(parts[parts.index("results"):]) if "results" in parts else path.name
    first = path.read_text().splitlines()[:1]
    version = re.search(r"Generated by (Yosys [^ ]+)", first[0]) if first else None
    return f"{label} of bash flow/run.sh" + (f" ({version.group(1)})" if version else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--out", default="ip/mode_ctrl.spice")
    parser.add_argument("--cells", help="the kit's standard-cell SPICE netlist")
    arguments = parser.parse_args(argv)
    try:
        cells_path = Path(arguments.cells) if arguments.cells else default_cells()
        cells = read_cells(cells_path.read_text())
        text = convert(Path(arguments.netlist).read_text(), cells, source_label(arguments.netlist))
    except (ConversionError, OSError) as error:
        print(f"spice: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
