# ============================================================================
# liberty_reader.py        Liberty groups, tables and table lookup
# ============================================================================

import bisect
import re
from pathlib import Path


class LibertyError(Exception):
    pass


TOKEN = re.compile(r"""
    (?P<space>   (?: [ \t\r\n\f]+ | \\[ \t]*\r?\n )+ )
  | (?P<comment> /\*.*?\*/ | //[^\n]* )
  | (?P<string>  "(?: [^"\\\n] | \\[ \t]*\r?\n | \\. )*" )
  | (?P<word>    [A-Za-z0-9_.+\-!&|*'^~\[\]<>=$@\#%?]+ )
  | (?P<mark>    [(){}:;,] )
""", re.VERBOSE | re.DOTALL)
CONTINUATION = re.compile(r"\\[ \t]*\r?\n")
TEMPLATES = ("lu_table_template", "power_lut_template")


# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------

class Group:
    def __init__(self, kind, args, source, line, parent=None):
        self.kind       = kind
        self.args       = args
        self.attributes = {}
        self.complex    = {}
        self.groups     = []
        self.source     = source
        self.line       = line
        self.parent     = parent

    def __repr__(self):
        return f"Group({self.kind} ({', '.join(self.args)}), {self.source}:{self.line})"

    @property
    def name(self):
        return self.args[0] if self.args else ""

    @property
    def library(self):
        group = self
        while group.parent is not None:
            group = group.parent
        return group

    def describe(self):
        return f"{self.kind} {self.name}".rstrip()

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.name == name)]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            sought = f"{kind} {name}" if name is not None else kind
            count = "no" if not found else f"{len(found)} of"
            raise LibertyError(f"{self.source}:{self.line}: {self.describe()} holds "
                               f"{count} {sought}, one expected")
        return found[0]

    def attribute(self, name):
        if name not in self.attributes:
            raise LibertyError(f"{self.source}:{self.line}: {self.describe()} has no "
                               f"attribute {name}")
        return self.attributes[name]

    def number(self, name):
        text = self.attribute(name)
        try:
            return float(text)
        except ValueError:
            raise LibertyError(f"{self.source}:{self.line}: {name} of {self.describe()} "
                               f"is '{text}', not a number") from None


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

class Parser:
    def __init__(self, text, source):
        self.text, self.source = text, source
        self.newlines = [match.start() for match in re.finditer("\n", text)]
        self.tokens = self.tokenize()
        self.position = 0

    def line(self, offset):
        return bisect.bisect_right(self.newlines, offset - 1) + 1

    def fail(self, offset, message):
        raise LibertyError(f"{self.source}:{self.line(offset)}: {message}")

    def tokenize(self):
        tokens, end = [], 0
        for match in TOKEN.finditer(self.text):
            if match.start() != end:
                self.unreadable(end)
            end = match.end()
            kind = match.lastgroup
            if kind == "space" or kind == "comment":
                continue
            value = match.group()
            if kind == "string":
                value = CONTINUATION.sub("", value[1:-1])
            elif kind == "mark":
                kind = value
            tokens.append((kind, value, match.start()))
        if end != len(self.text):
            self.unreadable(end)
        return tokens

    def unreadable(self, offset):
        rest = self.text[offset:offset + 2]
        if rest.startswith("/*"):
            self.fail(offset, "comment is never closed")
        if rest.startswith('"'):
            self.fail(offset, "string is not closed on its line")
        self.fail(offset, f"cannot read '{rest[0]}'")

    def take(self, *kinds, what, closing=False):
        if self.position >= len(self.tokens):
            self.fail(len(self.text), f"text ends where {what} was expected")
        token = self.tokens[self.position]
        if token[0] not in kinds:
            # A missing ';' is blamed on the line it belongs to, not on the next one.
            offset = self.tokens[self.position - 1][2] if closing else token[2]
            self.fail(offset, f"found '{token[1]}' where {what} was expected")
        self.position += 1
        return token

    def peek(self):
        if self.position >= len(self.tokens):
            return None
        return self.tokens[self.position][0]

    def document(self):
        if not self.tokens:
            self.fail(0, "holds no Liberty group")
        root = self.statement(None)
        if self.position != len(self.tokens):
            self.fail(self.tokens[self.position][2], f"text follows the end of {root.describe()}")
        return root

    def statement(self, parent):
        _, name, offset = self.take("word", what="an attribute or group name")

        # Simple attribute
        if self.peek() == ":":
            if parent is None:
                self.fail(offset, "begins with an attribute, not a group")
            self.position += 1
            _, value, _ = self.take("word", "string", what=f"the value of {name}")
            self.take(";", what=f"';' after the value of {name}", closing=True)
            if name in parent.attributes:
                self.fail(offset, f"{name} is given twice in {parent.describe()}")
            parent.attributes[name] = value
            return None

        # Arguments
        self.take("(", what=f"':' or '(' after {name}")
        args = []
        while self.peek() != ")":
            if args:
                self.take(",", what=f"',' or ')' in the arguments of {name}")
            args.append(self.take("word", "string", what=f"an argument of {name}")[1])
        self.position += 1

        # Complex attribute
        if self.peek() != "{":
            self.take(";", what=f"'{{' or ';' after the arguments of {name}", closing=True)
            if parent is None:
                self.fail(offset, "begins with an attribute, not a group")
            parent.complex.setdefault(name, []).append(args)
            return None

        # Group
        self.position += 1
        group = Group(name, args, self.source, self.line(offset), parent)
        while self.peek() != "}":
            if self.peek() is None:
                self.fail(len(self.text), f"{group.describe()} opened on line "
                                          f"{group.line} is never closed")
            child = self.statement(group)
            if child is not None:
                group.groups.append(child)
        self.position += 1
        return group


def parse(text, source="liberty"):
    return Parser(text, source).document()


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path}: Liberty file missing") from None
    return parse(text, str(path))


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def numbers(group, name, text):
    try:
        return [float(item) for item in text.split(",")]
    except ValueError:
        raise LibertyError(f"{group.source}:{group.line}: {name} of {group.describe()} "
                           f"holds '{text}', not a list of numbers") from None


def template(group, library=None):
    library = library or group.library
    found = [candidate for kind in TEMPLATES for candidate in library.find(kind, group.name)]
    if len(found) != 1:
        count = "no" if not found else f"{len(found)} templates named"
        raise LibertyError(f"{group.source}:{group.line}: {library.describe()} holds {count} "
                           f"template {group.name} for {group.describe()}")
    return found[0]


def variables(template):
    """Variables of a table template, variable_1 first."""
    return (template.attributes.get("variable_1"), template.attributes.get("variable_2"))


def index(group, name, library):
    lists = group.complex.get(name)
    if lists is None:
        if group.name == "scalar":
            return None
        lists = template(group, library).complex.get(name)
        if lists is None:
            return None
    if len(lists) != 1 or len(lists[0]) != 1:
        raise LibertyError(f"{group.source}:{group.line}: {name} of {group.describe()} "
                           f"must be one quoted list")
    values = numbers(group, name, lists[0][0])
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise LibertyError(f"{group.source}:{group.line}: {name} of {group.describe()} "
                           f"does not rise")
    return values


def table(group, library=None):
    index_1 = index(group, "index_1", library)
    index_2 = index(group, "index_2", library)
    if "index_3" in group.complex:
        raise LibertyError(f"{group.source}:{group.line}: {group.describe()} has three "
                           f"dimensions, at most two are read")
    rows = group.complex.get("values")
    if rows is None or len(rows) != 1:
        raise LibertyError(f"{group.source}:{group.line}: {group.describe()} needs one "
                           f"values attribute")
    rows = [numbers(group, "values", text) for text in rows[0]]

    # Shape against the indices
    if index_1 is None:
        if index_2 is not None or [len(row) for row in rows] != [1]:
            raise LibertyError(f"{group.source}:{group.line}: {group.describe()} has no "
                               f"index_1 and more than one value")
        return None, None, rows[0]
    if index_2 is None:
        flat = [value for row in rows for value in row]
        if len(flat) != len(index_1):
            raise LibertyError(f"{group.source}:{group.line}: {group.describe()} has "
                               f"{len(flat)} values for {len(index_1)} index_1 points")
        return index_1, None, flat
    shape = [len(row) for row in rows]
    if shape != [len(index_2)] * len(index_1):
        raise LibertyError(f"{group.source}:{group.line}: {group.describe()} has rows of "
                           f"{shape} values, {len(index_1)} rows of {len(index_2)} expected")
    return index_1, index_2, rows


# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------

def bracket(points, value, name):
    if not points:
        raise LibertyError(f"{name} is empty")
    if not points[0] <= value <= points[-1]:
        raise LibertyError(f"{name} = {value} lies outside the table, "
                           f"{points[0]} to {points[-1]}")
    if len(points) == 1:
        return 0, 0, 0.0
    lower = min(bisect.bisect_right(points, value) - 1, len(points) - 2)
    step = (value - points[lower]) / (points[lower + 1] - points[lower])
    return lower, lower + 1, step


def lookup(index_1, index_2, values, x, y=None):
    first, second, t = bracket(index_1, x, "index_1")
    if index_2 is None:
        if y is not None:
            raise LibertyError("a one-dimensional table takes no second value")
        return values[first] * (1 - t) + values[second] * t
    if y is None:
        raise LibertyError("a two-dimensional table needs a second value")
    low, high, u = bracket(index_2, y, "index_2")
    near = values[first][low] * (1 - u) + values[first][high] * u
    far = values[second][low] * (1 - u) + values[second][high] * u
    return near * (1 - t) + far * t
