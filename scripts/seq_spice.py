#!/usr/bin/env python3
"""Gate-level Verilog to SPICE subcircuit on the kit's standard cells."""
import argparse
import os
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
DEFAULT_PORTS = "CLK STIM RST_N SER SER_B RST RST_B FAST"
CONSTANTS = {"1'b1": "VDD", "1'h1": "VDD", "1'b0": "VSS", "1'h0": "VSS"}


class ConvertError(Exception):
    pass


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ConvertError("PDK_ROOT is not set and no kit file was given")
    return Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / relative


def read_subckts(path):
    """Pin order of every .subckt in a SPICE library."""
    text = Path(path).read_text()
    text = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise ConvertError(f"{path}: .subckt without a name")
            pins[fields[1]] = [f for f in fields[2:] if "=" not in f]
    if not pins:
        raise ConvertError(f"{path}: no .subckt found")
    return pins


def read_directions(path):
    """Pin directions of every cell in a Liberty file."""
    directions = {}
    cell = pin = None
    depth = cell_depth = pin_depth = 0
    token = re.compile(r'(cell|pin)\s*\(\s*"?([\w\[\]]+)"?\s*\)|direction\s*:\s*"?(\w+)"?|[{}]')
    for match in token.finditer(Path(path).read_text()):
        text = match.group(0)
        if text == "{":
            depth += 1
        elif text == "}":
            depth -= 1
            if pin is not None and depth < pin_depth:
                pin = None
            if cell is not None and depth < cell_depth:
                cell = None
        elif match.group(1) == "cell":
            cell = match.group(2)
            cell_depth = depth + 1
            directions[cell] = {}
        elif match.group(1) == "pin" and cell is not None:
            pin = match.group(2)
            pin_depth = depth + 1
        elif match.group(3) and pin is not None:
            directions[cell][pin] = match.group(3)
    if not directions:
        raise ConvertError(f"{path}: no Liberty cell found")
    return directions


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


IDENT = r"(?:\\\S+|[A-Za-z_][\w$]*)"
NET = re.compile(rf"^({IDENT})\s*(?:\[\s*(\d+)\s*\])?$")
RANGE = re.compile(r"^\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*(.*)$", re.S)
INSTANCE = re.compile(rf"^({IDENT})\s+({IDENT})\s*\((.*)\)$", re.S)
PIN = re.compile(r"\s*\.(\w+)\s*\(([^()]*)\)\s*(?:,|$)")


def plain(name):
    return name[1:] if name.startswith("\\") else name


class Netlist:
    def __init__(self, text, top):
        self.top = top
        self.ports = []
        self.directions = {}
        self.widths = {}
        self.aliases = []
        self.instances = []
        self.parse(strip_comments(text))

    def parse(self, text):
        modules = re.findall(r"\bmodule\s+(\S+?)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
        if len(modules) != len(re.findall(r"\bmodule\b", text)):
            raise ConvertError("a module is not closed by endmodule")
        names = [plain(m[0]) for m in modules]
        if self.top not in names:
            raise ConvertError(f"module {self.top} not found (found {names or 'none'})")
        name, ports, body = modules[names.index(self.top)]
        self.ports = [plain(p.strip()) for p in ports.split(",") if p.strip()]
        for statement in self.statements(body):
            self.statement(statement)
        for port in self.ports:
            if port not in self.directions:
                raise ConvertError(f"port {port} has no direction")
            if self.widths[port] != 1:
                raise ConvertError(f"port {port} is a bus; split the ports first")

    @staticmethod
    def statements(body):
        parts = body.split(";")
        if parts[-1].strip():
            raise ConvertError(f"statement not closed by ';': {parts[-1].strip()[:60]}")
        return [" ".join(p.split()) for p in parts[:-1] if p.strip()]

    def declare(self, kind, rest):
        width = 1
        match = RANGE.match(rest)
        if match:
            width = abs(int(match.group(1)) - int(match.group(2))) + 1
            rest = match.group(3)
        for name in rest.split(","):
            name = name.strip()
            if not re.fullmatch(IDENT, name):
                raise ConvertError(f"bad {kind} declaration: {rest}")
            name = plain(name)
            self.widths[name] = width
            if kind != "wire":
                self.directions[name] = kind

    def statement(self, statement):
        keyword, _, rest = statement.partition(" ")
        if keyword in ("input", "output", "inout", "wire"):
            self.declare(keyword, rest)
        elif keyword == "assign":
            left, equal, right = rest.partition("=")
            if not equal:
                raise ConvertError(f"bad assign: {statement}")
            self.aliases.append((self.net(left), self.net(right)))
        else:
            match = INSTANCE.match(statement)
            if not match:
                raise ConvertError(f"cannot read statement: {statement[:80]}")
            cell, name, body = match.groups()
            pins = {}
            rest = body.strip()
            position = 0
            for pin in PIN.finditer(rest):
                if pin.start() != position:
                    break
                position = pin.end()
                if pin.group(1) in pins:
                    raise ConvertError(f"{name}: pin {pin.group(1)} given twice")
                pins[pin.group(1)] = self.net(pin.group(2)) if pin.group(2).strip() else None
            if position != len(rest):
                raise ConvertError(f"{name}: cannot read connections: {rest[position:][:60]}")
            self.instances.append((plain(cell), plain(name), pins))

    def net(self, text):
        text = text.strip()
        if text in CONSTANTS:
            return CONSTANTS[text]
        match = NET.match(text)
        if not match:
            raise ConvertError(f"cannot map connection '{text}'")
        name, bit = plain(match.group(1)), match.group(2)
        if name not in self.widths:
            raise ConvertError(f"net {name} is not declared")
        if bit is None:
            if self.widths[name] != 1:
                raise ConvertError(f"whole bus {name} used as one net")
            return ("net", name)
        return ("net", f"{name}[{bit}]")


class Nets:
    """Union of nets joined by assign statements."""

    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[second] = first


def node_name(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def convert(verilog_text, top, ports, subckts, directions, title):
    netlist = Netlist(verilog_text, top)
    if sorted(netlist.ports) != sorted(ports):
        raise ConvertError(f"module ports {netlist.ports} differ from the subcircuit ports {ports}")

    # Join aliases, keeping port names and supplies as the node names
    nets = Nets()
    for left, right in netlist.aliases:
        nets.join(left, right)
    fixed = {}
    for anchor in list(SUPPLIES) + [("net", p) for p in ports]:
        root = nets.find(anchor)
        if root in fixed:
            raise ConvertError(f"{fixed[root]} and {anchor if anchor in SUPPLIES else anchor[1]} "
                               "are joined by an assign; insert a buffer")
        fixed[root] = anchor if anchor in SUPPLIES else anchor[1]

    names = {}

    def node(net):
        root = nets.find(net)
        if root in fixed:
            return fixed[root]
        name = node_name(root[1])
        owner = names.setdefault(name, root)
        if owner != root or name in SUPPLIES or name in ports:
            raise ConvertError(f"nets {owner[1]} and {root[1]} both map to node {name}")
        return name

    # Map every instance and count the drivers of each node
    drivers = {node(("net", p)): [f"port {p}"] for p in ports if netlist.directions[p] == "input"}
    loads = set()
    lines = []
    instance_names = set()
    for cell, name, pins in netlist.instances:
        if cell not in subckts:
            raise ConvertError(f"{name}: cell {cell} is not in the kit's SPICE library")
        if cell not in directions:
            raise ConvertError(f"{name}: cell {cell} is not in the kit's Liberty")
        order = subckts[cell]
        for pin in pins:
            if pin not in order:
                raise ConvertError(f"{name}: cell {cell} has no pin {pin}")
        nodes = []
        for pin in order:
            net = pins.get(pin)
            if net is None and pin in SUPPLIES:
                nodes.append(pin)
                continue
            direction = directions[cell].get(pin)
            if direction is None:
                raise ConvertError(f"{name}: pin {pin} of {cell} has no direction in the Liberty")
            if net is None:
                if direction != "output":
                    raise ConvertError(f"{name}: input {pin} of {cell} is not connected")
                nodes.append(f"nc_{node_name(name)}_{pin}")
                continue
            mapped = net if net in SUPPLIES else node(net)
            if direction == "output":
                if mapped in SUPPLIES:
                    raise ConvertError(f"{name}: output {pin} drives supply {mapped}")
                drivers.setdefault(mapped, []).append(f"{name}.{pin}")
            else:
                loads.add(mapped)
            nodes.append(mapped)
        instance = "X" + node_name(name)
        if instance in instance_names:
            raise ConvertError(f"two instances map to {instance}")
        instance_names.add(instance)
        lines.append(f"{instance} {' '.join(nodes)} {cell}")

    # Check that every node has one driver
    for mapped, sources in drivers.items():
        if len(sources) > 1:
            raise ConvertError(f"node {mapped} has several drivers: {', '.join(sources)}")
    for mapped in sorted(loads):
        if mapped not in drivers and mapped not in SUPPLIES:
            raise ConvertError(f"node {mapped} is read but never driven")
    for port in ports:
        if netlist.directions[port] == "output" and port not in drivers:
            raise ConvertError(f"output {port} is not driven")

    header = [f"* {title}", f".subckt {top} {' '.join(ports + list(SUPPLIES))}"]
    return "\n".join(header + lines + [f".ends {top}", ""]), len(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", type=Path)
    parser.add_argument("spice", type=Path)
    parser.add_argument("--top", default="blank_seq")
    parser.add_argument("--ports", default=DEFAULT_PORTS, help="subcircuit port order, supplies excluded")
    parser.add_argument("--library", type=Path, help="SPICE netlists of the cells")
    parser.add_argument("--liberty", type=Path, help="Liberty file for pin directions")
    args = parser.parse_args(argv)

    try:
        library = args.library or kit_file("spice/sg13g2_stdcell.spice")
        liberty = args.liberty or kit_file("lib/sg13g2_stdcell_typ_1p20V_25C.lib")
        print(f"reading {args.verilog}")
        text = args.verilog.read_text()
        print(f"reading cell pins from {library} and {liberty}")
        subckts = read_subckts(library)
        directions = read_directions(liberty)
        deck, count = convert(text, args.top, args.ports.split(), subckts, directions,
                              f"{args.top} on sg13g2_stdcell")
    except (ConvertError, OSError) as error:
        print(f"seq_spice: error: {error}", file=sys.stderr)
        return 1
    args.spice.parent.mkdir(parents=True, exist_ok=True)
    args.spice.write_text(deck)
    print(f"wrote {args.spice} with {count} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
