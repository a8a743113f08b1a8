"""Reader of the cell netlists that skbias/netlist.py writes."""

from dataclasses import dataclass
from pathlib import Path

SUPPLIES = ("VDD", "VSS", "VNW", "VPW")
DIRECTIONS = ("I", "O", "B")


class SpiceError(Exception):
    pass


@dataclass
class Netlist:
    path: Path
    name: str
    ports: list          # in .subckt order, supplies last
    directions: dict     # port to I, O or B
    devices: list        # the device cards, one a line

    @property
    def signals(self):
        return self.ports[:-len(SUPPLIES)]


def cards(text):
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        elif stripped:
            joined.append(stripped)
    return joined


def pininfo(path, card):
    directions = {}
    for word in card.split()[1:]:
        port, _, kind = word.rpartition(":")
        if not port or kind.upper() not in DIRECTIONS:
            raise SpiceError(f"{path}: '{word}' on the *.PININFO line is no PORT:I, PORT:O or PORT:B")
        if port in directions:
            raise SpiceError(f"{path}: *.PININFO gives {port} twice")
        directions[port] = kind.upper()
    return directions


def read(path, name=None):
    """The one .subckt of a cell netlist, with a direction for every port and the supplies last."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpiceError(f"{path}: cannot read netlist: {error.strerror}") from None
    except UnicodeDecodeError:
        raise SpiceError(f"{path}: cannot read netlist: not text") from None

    directions, head, devices, closed = None, None, [], False
    for card in cards(text):
        word = card.split()[0].lower()
        if word == "*.pininfo":
            if directions is not None:
                raise SpiceError(f"{path}: more than one *.PININFO line")
            directions = pininfo(path, card)
        elif card.startswith("*"):
            continue
        elif word == ".subckt":
            if head is not None:
                raise SpiceError(f"{path}: more than one .subckt")
            head = card.split()[1:]
        elif word == ".ends":
            closed = True
        elif word.startswith("x") and head is not None and not closed:
            devices.append(card)
        else:
            raise SpiceError(f"{path}: unexpected card {card!r}")

    if head is None or (name is not None and head[0] != name):
        raise SpiceError(f"{path}: no .subckt {name or ''}".rstrip())
    if directions is None:
        raise SpiceError(f"{path}: no *.PININFO line")
    if not closed:
        raise SpiceError(f"{path}: .subckt {head[0]} has no .ends")
    ports = head[1:]
    if tuple(ports[-len(SUPPLIES):]) != SUPPLIES or any(port in SUPPLIES for port in ports[:-len(SUPPLIES)]):
        raise SpiceError(f"{path}: ports {' '.join(ports)} do not end in {' '.join(SUPPLIES)}")
    if missing := [port for port in ports if port not in directions]:
        raise SpiceError(f"{path}: *.PININFO gives no direction for {', '.join(missing)}")
    if extra := [port for port in directions if port not in ports]:
        raise SpiceError(f"{path}: *.PININFO names {', '.join(extra)}, which .subckt {head[0]} lacks")
    return Netlist(path, head[0], ports, directions, devices)
