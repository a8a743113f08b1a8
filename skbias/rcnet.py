"""Elmore delay on one net of an RC-extracted flat SPICE netlist."""

import argparse
import re
import sys
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

from skbias.spice import cards

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)


class NetError(Exception):
    pass


@dataclass
class Net:
    name: str
    resistors: list = field(default_factory=list)    # (node, node, ohms)
    caps: dict = field(default_factory=dict)         # node to farads to ground

    @property
    def nodes(self):
        found = set(self.caps)
        for first, second, _ in self.resistors:
            found.update((first, second))
        return found


def number(text):
    """A SPICE number. A unit after the scale suffix, as in 2pF or 10kOhm, is refused rather than ignored:
    Magic writes none, so a trailing letter more likely marks a garbled line."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    mantissa, suffix = match.groups()
    return float(mantissa) * (SCALES[suffix.lower()] if suffix else 1.0)


def inside(node, net):
    return node == net or node.startswith(net + "__")


def read_net(path, net):
    """The resistors of net and the capacitance to ground of each of its nodes.

    A capacitor from the net to another net counts as to ground; one with both ends in the net is skipped."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetError(f"cannot read {path}: {error}") from None

    found = Net(net)
    for card in cards(text):
        kind = card[0].upper()
        if kind not in "RC":
            continue
        words = card.split()
        if len(words) != 4:
            raise NetError(f"{path}: expected NAME NODE NODE VALUE, got: {card}")
        name, first, second, written = words
        try:
            value = number(written)
        except ValueError:
            raise NetError(f"{path}: {name} has an unreadable value {written}") from None

        ends = inside(first, net), inside(second, net)
        if kind == "R":
            if value <= 0:
                raise NetError(f"{path}: {name} has a resistance of {written}")
            if all(ends):
                found.resistors.append((first, second, value))
            elif any(ends):
                raise NetError(f"{path}: {name} joins {first} to {second}, leaving net {net}")
        elif ends[0] != ends[1]:
            node = first if ends[0] else second
            found.caps[node] = found.caps.get(node, 0.0) + value

    if not found.resistors:
        raise NetError(f"{path}: net {net} holds no resistor, so its skew would be zero by construction")
    return found


def solve(matrix, vector):
    """x with matrix x = vector, by Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [row + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(rows[index][column]))
        if rows[pivot][column] == 0:
            raise NetError("the conductance matrix is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        head = rows[column]
        for index in range(column + 1, size):
            row = rows[index]
            factor = row[column] / head[column]
            if factor:
                for k in range(column, size + 1):
                    row[k] -= factor * head[k]

    # back substitution
    result = [0.0] * size
    for index in reversed(range(size)):
        row = rows[index]
        total = row[size] - sum(row[k] * result[k] for k in range(index + 1, size))
        result[index] = total / row[index]
    return result


def reachable(network, source):
    neighbours = {}
    for first, second, _ in network.resistors:
        neighbours.setdefault(first, set()).add(second)
        neighbours.setdefault(second, set()).add(first)
    seen, queue = {source}, deque([source])
    while queue:
        for other in neighbours.get(queue.popleft(), ()):
            if other not in seen:
                seen.add(other)
                queue.append(other)
    return seen


def first_moments(network, source, sinks, extra=None):
    """The first moment of the step response (s) at each sink, the source driven by an ideal voltage source.

    T = G^-1 C over every node but the source, C being the extracted caps plus extra (node to farads); for a
    tree this is the Elmore delay. Nodes of the net that no resistor path joins to the source are dropped with
    their caps, as they cannot load it; a sink among them, or a sink outside the net, is an error."""
    nodes = network.nodes
    extra = extra or {}
    for role, names in (("source", [source]), ("sink", sinks), ("extra capacitance node", extra)):
        for node in names:
            if node not in nodes:
                raise NetError(f"{role} {node} is not a node of net {network.name}")
    connected = reachable(network, source)
    for sink in sinks:
        if sink not in connected:
            raise NetError(f"sink {sink} has no resistor path to source {source} in net {network.name}")

    # conductance matrix and cap vector
    order = sorted(connected - {source})
    index = {node: number for number, node in enumerate(order)}
    matrix = [[0.0] * len(order) for _ in order]
    for first, second, ohms in network.resistors:
        if first not in connected:
            continue
        conductance = 1.0 / ohms
        for node, other in ((first, second), (second, first)):
            if node != source:
                matrix[index[node]][index[node]] += conductance
                if other != source:
                    matrix[index[node]][index[other]] -= conductance
    caps = [network.caps.get(node, 0.0) + extra.get(node, 0.0) for node in order]

    moments = dict(zip(order, solve(matrix, caps)))
    moments[source] = 0.0
    return {sink: moments[sink] for sink in sinks}


def skew(moments):
    if not moments:
        raise NetError("no sink to take a skew over")
    return max(moments.values()) - min(moments.values())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skbias.rcnet")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("net")
    parser.add_argument("source")
    parser.add_argument("sinks", nargs="+", metavar="sink")
    args = parser.parse_args(argv)
    try:
        network = read_net(args.netlist, args.net)
        moments = first_moments(network, args.source, args.sinks)
    except NetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for sink, seconds in moments.items():
        print(f"{sink} = {seconds * 1e12:.3f} ps")
    print(f"skew = {skew(moments) * 1e12:.3f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
