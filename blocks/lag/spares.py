# ============================================================================
# spares.py        spare cells of lag_top found in a netlist
# ============================================================================

import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

TOP = "lag_top"

# instance             cell                output   port                inputs
SPARES = (
    ("spare_inv_1",    "pecan_hv_inv_1",   "Y",     "spare_inv_1_y",    ("A",)),
    ("spare_nand2_1",  "pecan_hv_nand2_1", "Y",     "spare_nand2_1_y",  ("A", "B")),
    ("spare_xor2_1",   "pecan_hv_xor2_1",  "X",     "spare_xor2_1_x",   ("A", "B")),
    ("spare_dffr_1",   "pecan_hv_dffr_1",  "Q",     "spare_dffr_1_q",   ("CLK", "D", "RESET_B")),
    ("spare_buf_1",    "pecan_hv_buf_1",   "X",     "spare_buf_1_x",    ("A",)),
    ("spare_tiehi",    "pecan_hv_tiehi",   "L_HI",  "spare_tiehi_l_hi", ()),
    ("spare_tielo",    "pecan_hv_tielo",   "L_LO",  "spare_tielo_l_lo", ()),
)
INPUT_TIE = ("spare_input_tielo", "pecan_hv_tielo", "L_LO")

KEYWORDS = {"input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1"}
TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+|\S")
COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/|\(\*.*?\*\)", re.DOTALL)


class SpareError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    cell: str
    pins: dict


def name(token):
    return token[1:] if token.startswith("\\") else token


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def module_tokens(text, top, source):
    tokens = TOKEN.findall(COMMENT.sub(" ", text))
    for index in range(len(tokens) - 1):
        if tokens[index] == "module" and name(tokens[index + 1]) == top:
            end = tokens.index("endmodule", index)
            return tokens[index + 2:end]
    raise SpareError(f"{source}: no module {top}")


def statements(tokens):
    current = []
    for token in tokens:
        if token == ";":
            if current:
                yield current
            current = []
        else:
            current.append(token)


def connections(tokens, where):
    """Pin to net text of a named port list."""
    pins, index = {}, 0
    while index < len(tokens):
        if tokens[index] == ",":
            index += 1
            continue
        if tokens[index] != "." or index + 2 >= len(tokens) or tokens[index + 2] != "(":
            raise SpareError(f"{where}: connection list does not parse")
        pin, depth, net = tokens[index + 1], 1, []
        index += 3
        while index < len(tokens) and depth:
            depth += {"(": 1, ")": -1}.get(tokens[index], 0)
            if depth:
                net.append(name(tokens[index]))
            index += 1
        if depth:
            raise SpareError(f"{where}: connection of {pin} is not closed")
        pins[pin] = "".join(net)
    return pins


def read(text, top=TOP, source="<netlist>"):
    """Instances of the top module by name, and its output ports."""
    instances, outputs = {}, set()
    for number, statement in enumerate(statements(module_tokens(text, top, source))):
        # Port list of the module header
        if number == 0 and statement[0] == "(":
            continue
        if statement[0] in KEYWORDS:
            if statement[0] == "output":
                outputs.update(name(token) for token in statement[1:]
                               if token not in (",", "[", "]", ":") and not token.isdigit())
            continue
        if len(statement) < 4 or statement[2] != "(" or statement[-1] != ")":
            raise SpareError(f"{source}: statement '{' '.join(statement[:4])} ...' does not parse")
        instance = name(statement[1])
        if instance in instances:
            raise SpareError(f"{source}: instance {instance} appears twice")
        instances[instance] = Instance(name(statement[0]),
                                       connections(statement[3:-1], f"{source}: {instance}"))
    return instances, outputs


def cell_counts(instances):
    return Counter(instance.cell for instance in instances.values())


# ----------------------------------------------------------------------------
# Spares
# ----------------------------------------------------------------------------

def problems(instances, outputs):
    """Each spare missing, of the wrong cell, or wired other than lag_top.v."""
    found = []
    tie, tie_cell, tie_pin = INPUT_TIE
    low = None
    if tie not in instances:
        found.append(f"{tie} ({tie_cell}) missing")
    elif instances[tie].cell != tie_cell:
        found.append(f"{tie} is a {instances[tie].cell}, not {tie_cell}")
    else:
        low = instances[tie].pins.get(tie_pin)

    for instance, cell, output, port, inputs in SPARES:
        if instance not in instances:
            found.append(f"{instance} ({cell}) missing")
            continue
        spare = instances[instance]
        if spare.cell != cell:
            found.append(f"{instance} is a {spare.cell}, not {cell}")
            continue
        if port not in outputs:
            found.append(f"output port {port} missing")
        if spare.pins.get(output) != port:
            found.append(f"{instance}.{output} drives {spare.pins.get(output)}, not {port}")
        for pin in inputs:
            if low is None or spare.pins.get(pin) != low:
                found.append(f"{instance}.{pin} is not held by {tie}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 blocks/lag/spares.py")
    parser.add_argument("netlist")
    parser.add_argument("--top", default=TOP)
    args = parser.parse_args(argv)

    try:
        text = Path(args.netlist).read_text()
    except FileNotFoundError:
        print(f"lag spares: FAIL {args.netlist}: netlist missing")
        return 1
    try:
        instances, outputs = read(text, args.top, args.netlist)
    except SpareError as error:
        print(f"lag spares: FAIL {error}")
        return 1

    found = problems(instances, outputs)
    for problem in found:
        print(f"lag spares: FAIL {problem}")
    if found:
        return 1

    for cell, count in sorted(cell_counts(instances).items()):
        print(f"{cell:<20} {count:>5}")
    print(f"lag spares: PASS {len(SPARES) + 1} spare instances in {args.netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
