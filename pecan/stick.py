# ============================================================================
# stick.py        stick diagram parser
# ============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path


class StickError(Exception):
    pass


NET = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
BANDS = ("pmos", "nmos")


# ----------------------------------------------------------------------------
# Diagram
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Entry:
    kind: str             # contact, gate, gap, break, tie
    net:  str = None


@dataclass(frozen=True)
class Column:
    index: int            # 1-based, as written
    pmos:  Entry
    nmos:  Entry

    def band(self, name):
        return self.pmos if name == "pmos" else self.nmos

    @property
    def split(self):
        return self.pmos.kind == "gate" and self.pmos.net != self.nmos.net

    @property
    def kind(self):
        kinds = {self.pmos.kind, self.nmos.kind}
        if "gate" in kinds:
            return "gate"
        if "tie" in kinds:
            return "tie"
        if kinds == {"break"}:
            return "break"
        return "diffusion"


@dataclass(frozen=True)
class Wire:
    net:   str
    track: int
    first: int
    last:  int
    line:  int


@dataclass(frozen=True)
class Jumper:
    net:    str
    column: int
    tracks: tuple         # Via1 landings joined through Metal2, lowest first
    line:   int


@dataclass(frozen=True)
class Pin:
    net:   str
    track: int
    line:  int


@dataclass
class Stick:
    name:    str
    columns: list
    wires:   list = field(default_factory=list)
    pins:    list = field(default_factory=list)
    jumpers: list = field(default_factory=list)
    sites:   int = None    # fixed width in sites

    def jumped(self, net, index):
        return any(jumper.net == net and jumper.column == index for jumper in self.jumpers)

    def nets(self):
        found = set()
        for column in self.columns:
            for band in BANDS:
                if column.band(band).net:
                    found.add(column.band(band).net)
        return found


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

def parse_entry(token, where):
    if token == "|":
        return Entry("break")
    if token == "tie":
        return Entry("tie")
    if token.startswith("[") and token.endswith("]"):
        kind, net = "gate", token[1:-1]
    elif token.startswith("~"):
        kind, net = "gap", token[1:]
    else:
        kind, net = "contact", token
    if not NET.match(net):
        raise StickError(f"{where}: '{token}' is not a net, gate, gap, break or tie")
    return Entry(kind, net)


def parse_track(token, template, where):
    try:
        track = int(token)
    except ValueError:
        raise StickError(f"{where}: track '{token}' is not a number")
    if not template.usable(track):
        raise StickError(f"{where}: track {track} is not usable; cells route Metal1 "
                         f"on tracks {template.first_track} to {template.last_track}")
    return track


FORMS = {
    "wire":   "wire NET TRACK FIRST LAST",
    "jumper": "jumper NET COLUMN TRACK TRACK [TRACK ...]",
    "pin":    "pin NET TRACK",
}


def line_net(words, where):
    form = FORMS[words[0]]
    required, _, repeated = form.partition(" [")
    count = len(required.split())
    if len(words) < count or len(words) > count and not repeated:
        raise StickError(f"{where}: a {words[0]} is '{form}'")
    if not NET.match(words[1]):
        raise StickError(f"{where}: '{words[1]}' is not a net")
    return words[1]


def parse_sites(words, where):
    if len(words) != 2:
        raise StickError(f"{where}: a sites line is 'sites N'")
    try:
        sites = int(words[1])
    except ValueError:
        raise StickError(f"{where}: sites '{words[1]}' is not a whole number")
    if sites < 1:
        raise StickError(f"{where}: sites {sites} is not a positive count")
    return sites


def parse_column(token, where):
    try:
        return int(token)
    except ValueError:
        raise StickError(f"{where}: column '{token}' is not a number")


def parse(text, template, name="stick", source="<stick>"):
    rows = {}
    wires = []
    pins = []
    jumpers = []
    sites = None

    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        where = f"{source}:{number}"
        words = line.split()
        keyword = words[0]

        if keyword in BANDS:
            if keyword in rows:
                raise StickError(f"{where}: second {keyword} row")
            rows[keyword] = [parse_entry(token, where) for token in words[1:]]

        elif keyword == "wire":
            net = line_net(words, where)
            track = parse_track(words[2], template, where)
            first, last = (parse_column(word, where) for word in words[3:5])
            if first >= last:
                raise StickError(f"{where}: a wire runs from a column to a later one")
            wires.append(Wire(net, track, first, last, number))

        elif keyword == "jumper":
            net = line_net(words, where)
            column = parse_column(words[2], where)
            tracks = tuple(parse_track(word, template, where) for word in words[3:])
            if any(lower >= upper for lower, upper in zip(tracks, tracks[1:])):
                raise StickError(f"{where}: a jumper lists its tracks from the lowest up")
            jumpers.append(Jumper(net, column, tracks, number))

        elif keyword == "pin":
            net = line_net(words, where)
            pins.append(Pin(net, parse_track(words[2], template, where), number))

        elif keyword == "sites":
            if sites is not None:
                raise StickError(f"{where}: second sites line")
            sites = parse_sites(words, where)

        else:
            raise StickError(f"{where}: unknown line '{keyword}'")

    for band in BANDS:
        if band not in rows:
            raise StickError(f"{source}: no {band} row")
    if len(rows["pmos"]) != len(rows["nmos"]):
        raise StickError(f"{source}: pmos row has {len(rows['pmos'])} columns, "
                         f"nmos row {len(rows['nmos'])}")
    if not rows["pmos"] and sites is None:
        raise StickError(f"{source}: no columns; a cell with no device gives its width "
                         "as 'sites N'")

    columns = [Column(index, pmos, nmos)
               for index, (pmos, nmos) in enumerate(zip(rows["pmos"], rows["nmos"]), start=1)]
    stick = Stick(name, columns, wires, pins, jumpers, sites)
    validate(stick, source)
    return stick


def read(path, template):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise StickError(f"{path}: stick diagram missing")
    return parse(text, template, name=path.stem, source=str(path))


# ----------------------------------------------------------------------------
# Structure checks
# ----------------------------------------------------------------------------

def validate(stick, source):
    count = len(stick.columns)

    for column in stick.columns:
        where = f"{source}: column {column.index}"
        kinds = (column.pmos.kind, column.nmos.kind)

        if "gate" in kinds and kinds != ("gate", "gate"):
            raise StickError(f"{where}: a gate column is one poly line through both bands")
        if "tie" in kinds and kinds != ("tie", "tie"):
            raise StickError(f"{where}: a tie column holds ties in both bands")

        if column.kind == "gate":
            for band in BANDS:
                for side in (column.index - 1, column.index + 1):
                    if not 1 <= side <= count:
                        raise StickError(f"{where}: {band} gate has no diffusion beside it")
                    neighbour = stick.columns[side - 1].band(band)
                    if neighbour.kind not in ("contact", "gap"):
                        raise StickError(f"{where}: {band} gate needs diffusion on both "
                                         f"sides, column {side} is a {neighbour.kind}")

        for band in BANDS:
            entry = column.band(band)
            if entry.kind == "gap":
                for side in (column.index - 1, column.index + 1):
                    if not 1 <= side <= count or stick.columns[side - 1].band(band).kind != "gate":
                        raise StickError(f"{where}: {band} gap must lie between two gates")
            if entry.kind == "contact":
                for side in (column.index - 1, column.index + 1):
                    if 1 <= side <= count and stick.columns[side - 1].band(band).kind == "contact":
                        raise StickError(f"{where}: two {band} contacts side by side "
                                         "need a gate or a break between them")

    for wire in stick.wires:
        for end in (wire.first, wire.last):
            carries(stick, end, wire.net, f"{source}:{wire.line}: wire {wire.net} ends")

    for jumper in stick.jumpers:
        carries(stick, jumper.column, jumper.net,
                f"{source}:{jumper.line}: jumper {jumper.net} stands")

    for pin in stick.pins:
        if pin.net not in stick.nets():
            raise StickError(f"{source}:{pin.line}: pin {pin.net} is on no column")


def carries(stick, index, net, what):
    if not 1 <= index <= len(stick.columns):
        raise StickError(f"{what} at column {index}, which does not exist")
    column = stick.columns[index - 1]
    if net not in (column.pmos.net, column.nmos.net):
        raise StickError(f"{what} at column {index}, "
                         f"which carries {column.pmos.net} and {column.nmos.net}")
