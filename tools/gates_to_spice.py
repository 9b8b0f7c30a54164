#!/usr/bin/env python3
import argparse
import pathlib
import re
import sys
import tomllib

from spef import SpefError, net_capacitance

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
OUTPUTS = {"X", "Y", "Q", "Q_N", "GCLK", "L_HI", "L_LO"}  # the kit's output pin names
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
MODULE = re.compile(r"\bmodule\s+(" + IDENTIFIER + r")\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", re.S)
DECLARATION = re.compile(r"^\s*(input|output|inout|wire)\b([^;]*);", re.M)
ASSIGN = re.compile(r"^\s*assign\s+(" + IDENTIFIER + r")\s*=\s*(" + IDENTIFIER + r")\s*;", re.M)
INSTANCE = re.compile(r"^\s*(" + IDENTIFIER + r")\s+(" + IDENTIFIER + r")\s*\((.*?)\)\s*;", re.M | re.S)
PIN = re.compile(r"\.(\w+)\s*\(\s*(" + IDENTIFIER + r")?\s*\)")
KEYWORDS = {"input", "output", "inout", "wire", "assign", "module", "endmodule"}


class NetlistError(Exception):
    pass


def spice_name(net):
    name = net[1:] if net.startswith("\\") else net
    name = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_").lower()
    # Yosys numbers its own nets (_012_), and a bare number could read as ground
    return name if name[:1].isalpha() else "n" + name


def cell_ports(path):
    """Each kit cell's ports, and the cells whose subcircuit holds no device (fill)."""
    ports = {}
    empty = set()
    cell = None
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            cell = fields[1]
            ports[cell] = fields[2:]
            empty.add(cell)
        elif fields and fields[0].lower().startswith(".ends"):
            cell = None
        elif cell and fields and fields[0][0] not in "*+.":
            empty.discard(cell)
    if not ports:
        raise NetlistError(f"{path} defines no subcircuit")
    return ports, empty


def parse(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    modules = MODULE.findall(text)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    name, header, body = modules[0]
    ports = [port.strip() for port in header.split(",") if port.strip()]

    directions = {}
    for kind, names in DECLARATION.findall(body):
        if re.search(r"\[", names.split("\\")[0]):
            raise NetlistError(f"bus declaration left in the netlist: {kind}{names}")
        for net in names.split(","):
            if kind != "wire":
                directions[net.strip()] = kind
    for port in ports:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")

    aliases = dict(ASSIGN.findall(body))
    body = ASSIGN.sub("", DECLARATION.sub("", body))

    instances = []
    for cell, instance, pins in INSTANCE.findall(body):
        if cell in KEYWORDS:
            raise NetlistError(f"unparsed statement near {cell} {instance}")
        connections = {}
        for pin, net in PIN.findall(pins):
            if pin in connections:
                raise NetlistError(f"{instance}: pin {pin} connected twice")
            connections[pin] = net
        if PIN.sub("", pins).replace(",", "").strip():
            raise NetlistError(f"{instance}: connections not by name")
        instances.append((cell, instance, connections))

    leftover = re.sub(r"\s+", " ", INSTANCE.sub("", body)).strip()
    if leftover:
        raise NetlistError(f"unparsed text: {leftover[:60]}")
    if not instances:
        raise NetlistError(f"module {name} holds no cell")
    return name, ports, aliases, instances


def resolve(net, aliases, ports):
    seen = set()
    while net in aliases and net not in ports:
        if net in seen:
            raise NetlistError(f"assign loop through {net}")
        seen.add(net)
        net = aliases[net]
    return net


def convert(verilog, cells, listed=None, empty=(), capacitance=None, order=None):
    name, ports, aliases, instances = parse(verilog)
    if order is not None:
        if sorted(order) != sorted(ports):
            raise NetlistError(f"ports {', '.join(order)} are not those of {name}: {', '.join(ports)}")
        ports = list(order)
    for target, source in aliases.items():
        if target in ports and source in ports:
            raise NetlistError(f"port {target} is assigned from port {source}")

    # an output port that the netlist assigns gives its name to the driving net
    renamed = {}
    for target, source in aliases.items():
        if target in ports:
            if source in renamed:
                raise NetlistError(f"ports {renamed[source]} and {target} are one net")
            renamed[source] = target
    lines = [f".subckt {spice_name(name)} {' '.join(spice_name(p) for p in ports)} vdd vss"]
    floating = 0
    used = set()
    dropped = []
    for cell, instance, connections in instances:
        # fill and tap cells carry no device and no signal
        if not connections and (cell in empty or cell not in cells):
            dropped.append(cell)
            continue
        if cell not in cells:
            raise NetlistError(f"{instance}: cell {cell} is not in the kit's netlist")
        if listed is not None and cell not in listed:
            raise NetlistError(f"{instance}: cell {cell} is not listed in [library] cells")
        used.add(cell)
        nodes = []
        for port in cells[cell]:
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port])
                continue
            # the clock tree's dummy loads leave their output out
            if port not in connections and port not in OUTPUTS:
                raise NetlistError(f"{instance}: pin {port} of {cell} is missing")
            net = connections.get(port, "")
            if net == "":
                floating += 1
                nodes.append(f"{spice_name(instance)}_open{floating}")
                continue
            net = resolve(net, aliases, ports)
            nodes.append(spice_name(renamed.get(net, net)))
        extra = set(connections) - set(cells[cell])
        if extra:
            raise NetlistError(f"{instance}: {cell} has no pin {sorted(extra)[0]}")
        lines.append(f"x{spice_name(instance)} {' '.join(nodes)} {cell}")
    if dropped:
        counts = ", ".join(f"{dropped.count(cell)} {cell}" for cell in sorted(set(dropped)))
        lines.insert(1, f"* physical only, dropped: {counts}")

    nets = {}
    every = list(aliases) + list(aliases.values()) + ports + [
        net for _, _, connections in instances for net in connections.values() if net
    ]
    for net in every:
        node = spice_name(net)
        if nets.setdefault(node, net) != net and resolve(nets[node], aliases, ports) != resolve(net, aliases, ports):
            raise NetlistError(f"nets {nets[node]} and {net} both become {node}")

    if capacitance is not None:
        lines += wire_loads(capacitance, every, aliases, ports, renamed)
    lines.append(f".ends {spice_name(name)}")
    return lines, sorted(used)


# WIRE LOADS
# one grounded capacitor per net, the extraction's total with its coupling to other
# nets taken to ground
def wire_loads(capacitance, every, aliases, ports, renamed):
    names = {}
    for net in every:
        driver = resolve(net, aliases, ports)
        names.setdefault(spice_name(renamed.get(driver, driver)), set()).add(net[1:] if net.startswith("\\") else net)
    owner = {verilog: node for node, spelled in names.items() for verilog in spelled}

    found = {}
    for net, farads in capacitance.items():
        if net not in owner:
            raise NetlistError(f"net {net} of the extraction is not in the netlist")
        node = owner[net]
        if node in found:
            raise NetlistError(f"the extraction gives net {node} twice")
        found[node] = farads
    missing = sorted(set(names) - set(found))
    if missing:
        raise NetlistError(f"net {missing[0]} has no capacitance in the extraction ({len(missing)} missing)")
    return [f"cw_{node} {node} vss {found[node]:.6g}" for node in sorted(found)]


def main():
    parser = argparse.ArgumentParser(description="gate-level Verilog of kit cells to a SPICE subcircuit")
    parser.add_argument("netlist", help="Yosys netlist, one module")
    parser.add_argument("cells", help="the kit's cell netlist, read for each cell's port order")
    parser.add_argument("out")
    parser.add_argument("--listed", help="configuration whose [library] cells must hold every cell used")
    parser.add_argument("--spef", help="extraction of the routed netlist, for a capacitor on each net")
    parser.add_argument("--ports", help="the subcircuit's port order, comma-separated, where the netlist's differs")
    args = parser.parse_args()
    try:
        listed = None
        if args.listed:
            config = tomllib.loads(pathlib.Path(args.listed).read_text())
            listed = set(config["library"]["cells"])
        capacitance = net_capacitance(pathlib.Path(args.spef).read_text()) if args.spef else None
        ports, empty = cell_ports(args.cells)
        order = args.ports.split(",") if args.ports else None
        lines, used = convert(pathlib.Path(args.netlist).read_text(), ports, listed, empty, capacitance, order)
    except (NetlistError, SpefError, OSError, KeyError, tomllib.TOMLDecodeError) as failure:
        print(f"gates_to_spice: {failure}", file=sys.stderr)
        return 1
    header = [
        f"* generated by tools/gates_to_spice.py from {args.netlist}"
        + f" and {args.spef}" * bool(args.spef) + ", do not edit",
        f"* kit cells used: {' '.join(used)}",
    ]
    pathlib.Path(args.out).write_text("\n".join(header + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
