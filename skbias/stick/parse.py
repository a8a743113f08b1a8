"""Reader of the stick-diagram text format (doc/stick.md)."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

NET = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
POINT = re.compile(r"(t?)(\d+)(<<|>>|<|>|):(\d+|n|p)$")
SHIFTS = {"<<": -2, "<": -1, "": 0, ">": 1, ">>": 2}


class StickError(Exception):
    def __init__(self, path, line, text):
        super().__init__(f"{path}:{line}: {text}")
        self.path, self.line, self.text = path, line, text


@dataclass
class Row:
    kind: str            # nmos or pmos
    width: float         # channel width in um
    tokens: list
    line: int
    widths: dict = field(default_factory=dict)   # first column of a strip: its own width in um

    def strip_width(self, start):
        return self.widths.get(start, self.width)


@dataclass
class Point:
    column: int          # a diffusion or gate column, or a Metal2 track where metal2 is set
    shift: int           # -1 or +1 by the contact shift, -2 or +2 onto the next diffusion column
    track: object        # an int, or "n" / "p" for the contact bar of that strip
    line: int
    metal2: bool = False


@dataclass
class Contact:
    net: str
    column: int
    track: int
    shift: int
    line: int


@dataclass
class Wire:
    net: str
    points: list
    line: int


@dataclass
class Via:
    net: str
    point: Point
    line: int
    wide: bool = False   # Metal1 landing long across the track instead of along the column


@dataclass
class Stick:
    path: Path
    name: str = ""
    sites: int = 0
    rows: dict = field(default_factory=dict)
    contacts: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    wires2: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    taps: list = field(default_factory=list)
    wall: int = 0            # line of the wall statement

    @property
    def columns(self):
        return max((len(row.tokens) for row in self.rows.values()), default=0)

    def token(self, kind, column):
        row = self.rows.get(kind)
        if row is None or column >= len(row.tokens):
            return "."
        return row.tokens[column]


def _point(path, number, word):
    match = POINT.match(word)
    if not match:
        raise StickError(path, number, f"'{word}' is no point: write COLUMN:TRACK, as 2:7, 3<:5, 4:n or t1:5")
    track = match[4] if match[4] in "np" else int(match[4])
    if match[1] and (match[3] or track in ("n", "p")):
        raise StickError(path, number, f"'{word}': a Metal2 track point takes no shift and a signal track")
    return Point(int(match[2]), SHIFTS[match[3]], track, number, bool(match[1]))


def _width(path, number, text, word):
    try:
        width = float(text)
    except ValueError:
        width = math.nan
    if not math.isfinite(width):
        raise StickError(path, number, f"width '{word}' is no number")
    if width <= 0:
        raise StickError(path, number, f"width '{word}' must be above 0")
    return width


def _row(path, number, words):
    """Tokens of a row with its width marks taken out, and the widths they give by strip start."""
    tokens, widths, mark = [], {}, None
    for word in words:
        if mark is not None:
            index = len(tokens)
            diffusion = index % 2 == 0 and word not in (".", "~") and not word.startswith("@")
            starts = diffusion and (index == 0 or tokens[-1] in (".", "|"))
            if not starts:
                break
            widths[index] = _width(path, number, mark[1:], mark)
            mark = None
        if word.startswith("@"):
            mark = word
        else:
            tokens.append(word)
    if mark is not None:
        raise StickError(path, number, f"width mark '{mark}' must stand right before the first diffusion column "
                                       "of a strip")
    return tokens, widths


def _net(path, number, word):
    if not NET.match(word):
        raise StickError(path, number, f"'{word}' is no net name")
    return word


def parse(path, text=None):
    path = Path(path)
    if text is None:
        try:
            text = path.read_text()
        except OSError as error:
            raise StickError(path, 0, f"cannot read: {error.strerror}") from None
    stick = Stick(path)
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        keyword, args = words[0], words[1:]
        if keyword == "cell":
            if len(args) != 1 or not NET.match(args[0]):
                raise StickError(path, number, "cell takes one name")
            if stick.name:
                raise StickError(path, number, "a second cell line")
            stick.name = args[0]
        elif keyword == "sites":
            if len(args) != 1 or not args[0].isdigit() or int(args[0]) < 1:
                raise StickError(path, number, "sites takes one whole number above 0")
            stick.sites = int(args[0])
        elif keyword in ("nmos", "pmos"):
            if len(args) < 3 or args[1] != ":":
                raise StickError(path, number, f"write '{keyword} WIDTH : TOKENS', as '{keyword} 0.74 : VSS A Y'")
            if keyword in stick.rows:
                raise StickError(path, number, f"a second {keyword} row (strips in one row are split by '|')")
            width = _width(path, number, args[0], args[0])
            tokens, widths = _row(path, number, args[2:])
            if len(tokens) % 2 == 0:
                raise StickError(path, number, "a row alternates diffusion and gate columns, so it has an odd count")
            for index, token in enumerate(tokens):
                if index % 2 == 0 and token not in (".", "~"):
                    _net(path, number, token)
                if index % 2 == 1 and token not in (".", "|"):
                    _net(path, number, token)
            stick.rows[keyword] = Row(keyword, width, tokens, number, widths)
        elif keyword == "contact":
            if len(args) not in (3, 4):
                raise StickError(path, number, "write 'contact NET COLUMN TRACK [<|>|<<|>>]'")
            if not (args[1].isdigit() and args[2].isdigit()):
                raise StickError(path, number, "column and track are whole numbers")
            shift = 0
            if len(args) == 4:
                if args[3] not in SHIFTS or not args[3]:
                    raise StickError(path, number, f"shift '{args[3]}' is none of < > << >>")
                shift = SHIFTS[args[3]]
            stick.contacts.append(Contact(_net(path, number, args[0]), int(args[1]), int(args[2]), shift, number))
        elif keyword in ("wire", "wire2", "pin"):
            if len(args) < 2 or (keyword != "pin" and len(args) < 3) or (keyword == "pin" and len(args) > 3):
                raise StickError(path, number, "write 'pin NET POINT [POINT]'" if keyword == "pin"
                                 else f"write '{keyword} NET POINT POINT ...'")
            points = [_point(path, number, word) for word in args[1:]]
            for first, second in zip(points, points[1:]):
                same_x = (first.metal2, first.column, first.shift) == (second.metal2, second.column, second.shift)
                if not same_x and first.track != second.track:
                    raise StickError(path, number, "each step of a wire keeps its column or its track")
            wire = Wire(_net(path, number, args[0]), points, number)
            {"wire": stick.wires, "wire2": stick.wires2, "pin": stick.pins}[keyword].append(wire)
        elif keyword == "via":
            if len(args) not in (2, 3) or (len(args) == 3 and args[2] != "h"):
                raise StickError(path, number, "write 'via NET POINT [h]'")
            stick.vias.append(Via(_net(path, number, args[0]), _point(path, number, args[1]), number,
                                  len(args) == 3))
        elif keyword == "tap":
            if len(args) != 1 or args[0] not in ("VPW", "VNW"):
                raise StickError(path, number, "tap takes VPW or VNW")
            stick.taps.append((args[0], number))
        elif keyword == "wall":
            if args:
                raise StickError(path, number, "wall takes nothing")
            stick.wall = number
        else:
            raise StickError(path, number, f"unknown statement '{keyword}'")
    if not stick.name:
        raise StickError(path, 0, "no cell line")
    rows = list(stick.rows.values())
    if len(rows) == 2 and len(rows[0].tokens) != len(rows[1].tokens):
        raise StickError(path, rows[1].line, "the nmos and pmos rows must have the same column count (pad with '.')")
    return stick
