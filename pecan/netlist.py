# ============================================================================
# netlist.py        structural Verilog netlist reader
# ============================================================================

import re
from dataclasses import dataclass, field

TOKEN        = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+|\S")
COMMENT      = re.compile(r"//[^\n]*|/\*.*?\*/|\(\*.*?\*\)", re.DOTALL)
DIRECTIONS   = ("input", "output", "inout")
DECLARATIONS = DIRECTIONS + ("wire", "reg", "supply0", "supply1")


class NetlistError(Exception):
    pass


def identifier(token):
    return token[1:] if token.startswith("\\") else token


@dataclass
class Netlist:
    cells:   dict                                   # instance to cell
    pins:    dict                                   # instance to {pin: net}
    ports:   dict                                   # port bit to direction
    assigns: int  = 0
    nets:    dict = field(default_factory=dict)     # net to [(instance, pin)]

    def outputs(self):
        return {port for port, direction in self.ports.items() if direction == "output"}


# ----------------------------------------------------------------------------
# Statements
# ----------------------------------------------------------------------------

def module_body(text, top, source):
    tokens = TOKEN.findall(COMMENT.sub(" ", text))
    for index in range(len(tokens) - 1):
        if tokens[index] == "module" and identifier(tokens[index + 1]) == top:
            if "endmodule" not in tokens[index:]:
                raise NetlistError(f"{source}: module {top} has no endmodule")
            return tokens[index + 2:tokens.index("endmodule", index)]
    raise NetlistError(f"{source}: no module {top}")


def statements(tokens, top, source):
    found, current = [], []
    for token in tokens:
        if token == ";":
            found.append(current)
            current = []
        else:
            current.append(token)
    if current:
        raise NetlistError(f"{source}: module {top} ends without ';'")
    return found


def declared(words, where):
    """Names of a declaration and its bits, None for a scalar."""
    bits = [None]
    if words[:1] == ["["]:
        if len(words) < 5 or words[4] != "]" or words[2] != ":" \
                or not (words[1].isdigit() and words[3].isdigit()):
            raise NetlistError(f"{where}: range does not parse")
        high, low = int(words[1]), int(words[3])
        bits = list(range(min(high, low), max(high, low) + 1))
        words = words[5:]
    names = [identifier(word) for word in words if word != ","]
    if not names or any(not re.match(r"^[^\[\](),;:]+$", name) for name in names):
        raise NetlistError(f"{where}: declaration does not parse")
    return names, bits


def connections(words, where):
    """Pin to net of a named port list; open pins are left out."""
    found, index = {}, 0
    while index < len(words):
        if words[index] == ",":
            index += 1
            continue
        if words[index] != "." or index + 2 >= len(words) or words[index + 2] != "(":
            raise NetlistError(f"{where}: connection list does not parse")
        pin, depth, net = words[index + 1], 1, []
        index += 3
        while index < len(words) and depth:
            depth += {"(": 1, ")": -1}.get(words[index], 0)
            if depth:
                net.append(identifier(words[index]))
            index += 1
        if depth:
            raise NetlistError(f"{where}: connection of {pin} is not closed")
        if pin in found:
            raise NetlistError(f"{where}: pin {pin} connected twice")
        if not net:
            continue
        if "{" in net or "," in net:
            raise NetlistError(f"{where}: pin {pin} takes a concatenation")
        found[pin] = "".join(net)
    return found


# ----------------------------------------------------------------------------
# Module
# ----------------------------------------------------------------------------

def read(text, top, source="netlist"):
    """Instances, ports and nets of one module of a mapped netlist."""
    cells, pins, ports, assigns = {}, {}, {}, 0
    for number, words in enumerate(statements(module_body(text, top, source), top, source)):
        if not words:
            continue
        where = f"{source}: statement {number + 1} '{' '.join(words[:4])}'"

        # Header, declarations and instances
        if number == 0 and words[0] == "(":
            continue
        if words[0] in DECLARATIONS:
            names, bits = declared(words[1:], where)
            if words[0] in DIRECTIONS:
                for name in names:
                    for bit in bits:
                        ports[name if bit is None else f"{name}[{bit}]"] = words[0]
            continue
        if words[0] == "assign":
            assigns += 1
            continue
        if len(words) < 4 or words[2] != "(" or words[-1] != ")":
            raise NetlistError(f"{where}: does not parse")
        instance = identifier(words[1])
        if instance in cells:
            raise NetlistError(f"{where}: instance {instance} appears twice")
        cells[instance] = identifier(words[0])
        pins[instance] = connections(words[3:-1], where)

    nets = {}
    for instance, connected in pins.items():
        for pin, net in connected.items():
            nets.setdefault(net, []).append((instance, pin))
    return Netlist(cells, pins, ports, assigns, nets)
