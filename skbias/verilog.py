"""Functional Verilog models derived from spice/NAME.spice: python -m skbias.verilog NAME ..."""

import argparse
import itertools
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .spice import SUPPLIES

ROOT = Path(__file__).resolve().parent.parent
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}


class VerilogError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str


@dataclass
class Cell:
    name: str
    path: Path
    ports: list
    directions: dict
    devices: list

    @property
    def signals(self):
        return self.ports[:-len(SUPPLIES)]

    @property
    def inputs(self):
        return [port for port in self.signals if self.directions[port] == "I"]

    @property
    def outputs(self):
        return [port for port in self.signals if self.directions[port] == "O"]


# netlist reader

def parse_device(path, card):
    positional = [token for token in card.split() if "=" not in token]
    if len(positional) < 2:
        raise VerilogError(f"{path}: device card {card!r} has no model")
    name, nodes, model = positional[0], positional[1:-1], positional[-1]
    if model not in (NMOS, PMOS):
        raise VerilogError(f"{path}: device {name} uses model {model}, expected {NMOS} or {PMOS}")
    if len(nodes) != 4:
        raise VerilogError(f"{path}: device {name} has {len(nodes)} terminals, expected 4")
    return Device(name, *nodes, model)


def read_cell(path):
    try:
        netlist = spice.read(path)
    except spice.SpiceError as error:
        raise VerilogError(str(error)) from None
    devices = [parse_device(netlist.path, card) for card in netlist.devices]
    return Cell(netlist.name, netlist.path, netlist.ports, netlist.directions, devices)


# networks

def collect_network(cell, output, model, rail):
    """The devices of one type whose channels reach the output through internal nets only."""
    ports = set(cell.ports)
    members = []
    seen = {output}
    frontier = [output]
    while frontier:
        node = frontier.pop()
        for device in cell.devices:
            if device.model != model or device in members or node not in (device.drain, device.source):
                continue
            members.append(device)
            for end in (device.drain, device.source):
                if end in ports and end not in (output, rail):
                    raise VerilogError(f"{cell.name}: not a static complementary gate: "
                                       f"{device.name} connects {output} to {end}")
                if end not in seen and end not in ports:
                    seen.add(end)
                    frontier.append(end)
    return members


def check_networks(cell, networks):
    inputs = set(cell.inputs)
    owner = {}
    for key, members in networks.items():
        for device in members:
            if device.gate not in inputs:
                raise VerilogError(f"{cell.name}: not a static complementary gate: "
                                   f"gate of {device.name} is on {device.gate}, not an input")
            if device.drain == device.source:
                raise VerilogError(f"{cell.name}: {device.name} has drain and source both on {device.drain}")
            owner[device] = key
    stray = [device.name for device in cell.devices if device not in owner]
    if stray:
        raise VerilogError(f"{cell.name}: not a static complementary gate: "
                           f"{' '.join(stray)} not on the network of any output")

    ports = set(cell.ports)
    users = defaultdict(set)
    for device in cell.devices:
        for end in (device.drain, device.source):
            if end not in ports:
                users[end].add(owner[device])
    for net in sorted(users):
        if len(users[net]) > 1:
            raise VerilogError(f"{cell.name}: not a static complementary gate: "
                               f"internal net {net} is shared between networks")


# series-parallel reduction

def combine(operator, terms):
    flat = []
    for term in terms:
        flat.extend(term[1] if term[0] == operator else [term])
    return (operator, tuple(flat))


def reduce_network(cell, output, members, rail):
    if not members:
        raise VerilogError(f"{cell.name}: no NMOS path from {output} to {rail}")
    edges = [(device.drain, device.source, ("var", device.gate)) for device in members]
    terminals = {output, rail}
    while True:
        changed = False

        # parallel branches
        groups = defaultdict(list)
        for a, b, term in edges:
            groups[frozenset((a, b))].append((a, b, term))
        if any(len(group) > 1 for group in groups.values()):
            edges = []
            for group in groups.values():
                a, b, _ = group[0]
                term = group[0][2] if len(group) == 1 else combine("|", [edge[2] for edge in group])
                edges.append((a, b, term))
            changed = True

        # series chains
        incident = defaultdict(list)
        for index, (a, b, _) in enumerate(edges):
            incident[a].append(index)
            incident[b].append(index)
        for node in sorted(incident):
            if node in terminals:
                continue
            if len(incident[node]) == 1:
                raise VerilogError(f"{cell.name}: internal net {node} of the {output} pull-down "
                                   "reaches a single device")
            if len(incident[node]) == 2:
                first, second = (edges[index] for index in incident[node])
                ends = [end for edge in (first, second) for end in edge[:2] if end != node]
                edges = [edge for index, edge in enumerate(edges) if index not in incident[node]]
                edges.append((ends[0], ends[1], combine("&", [first[2], second[2]])))
                changed = True
                break

        if not changed:
            break

    if len(edges) != 1:
        nodes = sorted({end for edge in edges for end in edge[:2]} - terminals)
        raise VerilogError(f"{cell.name}: the {output} pull-down is not series-parallel "
                           f"(irreducible at {' '.join(nodes)})")
    return edges[0][2]


# expressions

def order(term, inputs):
    """Sort operands by the port positions of the inputs they use, so text follows port order."""
    if term[0] == "var":
        return (inputs.index(term[1]),), term[1]
    operands = sorted((order(sub, inputs) + (sub[0] != "var",) for sub in term[1]),
                      key=lambda item: (item[0], item[1]))
    key = tuple(index for sub_key, _, _ in operands for index in sub_key)
    text = f" {term[0]} ".join(f"({sub})" if compound else sub for _, sub, compound in operands)
    return key, text


def render(term, inputs):
    return order(term, inputs)[1]


def evaluate(term, values):
    if term[0] == "var":
        return values[term[1]]
    results = [evaluate(sub, values) for sub in term[1]]
    return all(results) if term[0] == "&" else any(results)


def pull_up_conducts(members, output, values):
    reached = {output}
    frontier = [output]
    while frontier:
        node = frontier.pop()
        for device in members:
            if values[device.gate]:
                continue
            for a, b in ((device.drain, device.source), (device.source, device.drain)):
                if a == node and b not in reached:
                    reached.add(b)
                    frontier.append(b)
    return "VDD" in reached


def check_complementary(cell, output, pull_down, pull_up):
    inputs = cell.inputs
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        values = dict(zip(inputs, bits))
        down = evaluate(pull_down, values)
        up = pull_up_conducts(pull_up, output, values)
        if down != up:
            continue
        vector = " ".join(f"{name}={bit}" for name, bit in values.items())
        state = "both networks conduct" if down else "neither network conducts"
        raise VerilogError(f"{cell.name}: not a static complementary gate: "
                           f"at {vector} on {output} {state}")


def functions(cell):
    for port in cell.signals:
        if cell.directions[port] == "B":
            raise VerilogError(f"{cell.name}: inout signal {port} is not modelled")
    networks = {}
    for output in cell.outputs:
        networks[output, NMOS] = collect_network(cell, output, NMOS, "VSS")
        networks[output, PMOS] = collect_network(cell, output, PMOS, "VDD")
    check_networks(cell, networks)

    result = {}
    for output in cell.outputs:
        pull_down = reduce_network(cell, output, networks[output, NMOS], "VSS")
        check_complementary(cell, output, pull_down, networks[output, PMOS])
        result[output] = render(pull_down, cell.inputs)
    return result


# model text

def model(cell):
    assigns = functions(cell)
    lines = [f"// {cell.name}: generated by skbias/verilog.py from its netlist {Path(cell.path).name}, do not edit",
             "`timescale 1ns/1ps",
             "`celldefine"]
    if not cell.signals:
        lines += [f"module {cell.name};", "endmodule"]
    else:
        lines.append(f"module {cell.name} ({', '.join(cell.signals)});")
        lines += [f"  {DIRECTIONS[cell.directions[port]]} {port};" for port in cell.signals]
        lines.append("")
        lines += [f"  assign {output} = ~({expression});" for output, expression in assigns.items()]
        lines.append("endmodule")
    lines.append("`endcelldefine")
    return "\n".join(lines) + "\n"


def generate(name, spice=ROOT / "spice"):
    path = Path(spice) / f"{name}.spice"
    cell = read_cell(path)
    if cell.name != name:
        raise VerilogError(f"{path}: .subckt is {cell.name}, expected {name}")
    return model(cell)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skbias.verilog")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--spice", type=Path, default=ROOT / "spice")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "verilog")
    args = parser.parse_args(argv)
    texts = {}
    for name in args.cells:
        try:
            texts[name] = generate(name, args.spice)
        except VerilogError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    args.out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (args.out / f"{name}.v").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
