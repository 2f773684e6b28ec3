# ============================================================================
# spares.py        spare cells of lag_top found in a netlist
# ============================================================================

import argparse
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

# Run as a script, so the package is found from the repository root
ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from pecan import netlist as structure      # noqa: E402

TOP = "lag_top"

#    instance         cell                output  port                inputs      tie
SPARES = (
    ("spare_inv_1",   "pecan_hv_inv_1",   "Y",    "spare_inv_1_y",    ("A",),     "spare_input_tielo"),
    ("spare_inv_2",   "pecan_hv_inv_2",   "Y",    "spare_inv_2_y",    ("A",),     "spare_input_tielo"),
    ("spare_inv_4",   "pecan_hv_inv_4",   "Y",    "spare_inv_4_y",    ("A",),     "spare_input_tielo"),
    ("spare_buf_1",   "pecan_hv_buf_1",   "X",    "spare_buf_1_x",    ("A",),     "spare_input_tielo"),
    ("spare_buf_2",   "pecan_hv_buf_2",   "X",    "spare_buf_2_x",    ("A",),     "spare_input_tielo"),
    ("spare_buf_4",   "pecan_hv_buf_4",   "X",    "spare_buf_4_x",    ("A",),     "spare_input_tielo"),
    ("spare_buf_8",   "pecan_hv_buf_8",   "X",    "spare_buf_8_x",    ("A",),     "spare_input_tielo"),
    ("spare_nand2_1", "pecan_hv_nand2_1", "Y",    "spare_nand2_1_y",  ("A", "B"), "spare_gate_tielo"),
    ("spare_nor2_1",  "pecan_hv_nor2_1",  "Y",    "spare_nor2_1_y",   ("A", "B"), "spare_gate_tielo"),
    ("spare_xor2_1",  "pecan_hv_xor2_1",  "X",    "spare_xor2_1_x",   ("A", "B"), "spare_gate_tielo"),
    ("spare_tiehi",   "pecan_hv_tiehi",   "L_HI", "spare_tiehi_l_hi", (),         None),
    ("spare_tielo",   "pecan_hv_tielo",   "L_LO", "spare_tielo_l_lo", (),         None),
)

#    instance             cell              output
INPUT_TIES = (
    ("spare_input_tielo", "pecan_hv_tielo", "L_LO"),
    ("spare_gate_tielo",  "pecan_hv_tielo", "L_LO"),
)

# The flow places these after synthesis and leaves them out of 6_final.v.
PHYSICAL = ("pecan_hv_tap_1", "pecan_hv_fill_1", "pecan_hv_fill_2")


class SpareError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    cell: str
    pins: dict


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def read(text, top=TOP, source="<netlist>"):
    """Instances of the top module by name, and its output ports."""
    try:
        found = structure.read(text, top, source)
    except structure.NetlistError as error:
        raise SpareError(str(error)) from None
    instances = {instance: Instance(cell, found.pins[instance])
                 for instance, cell in found.cells.items()}
    return instances, found.outputs()


def cell_counts(instances):
    return Counter(instance.cell for instance in instances.values())


# ----------------------------------------------------------------------------
# Placed database
# ----------------------------------------------------------------------------

def read_def(text, source="<def>"):
    """Master of each component of a DEF, by instance name."""
    lines = iter(text.splitlines())
    for line in lines:
        words = line.split()
        if words[:1] == ["COMPONENTS"]:
            if len(words) != 3 or not words[1].isdigit() or words[2] != ";":
                raise SpareError(f"{source}: line '{line.strip()}' does not parse")
            declared = int(words[1])
            break
    else:
        raise SpareError(f"{source}: no COMPONENTS section")

    components, statement = {}, []
    for line in lines:
        if line.split()[:2] == ["END", "COMPONENTS"]:
            break
        statement += line.split()
        if not statement or statement[-1] != ";":
            continue
        if len(statement) < 4 or statement[0] != "-":
            raise SpareError(f"{source}: component '{' '.join(statement[:3])}' does not parse")
        instance = statement[1].replace("\\", "")
        if instance in components:
            raise SpareError(f"{source}: component {instance} appears twice")
        components[instance] = statement[2]
        statement = []
    else:
        raise SpareError(f"{source}: COMPONENTS section is not closed")

    if statement:
        raise SpareError(f"{source}: component '{' '.join(statement[:3])}' is not closed")
    if len(components) != declared:
        raise SpareError(f"{source}: {len(components)} components, {declared} declared")
    return components


def placed_problems(components):
    """Each spare by name, and each physical-only cell, missing from the DEF."""
    found = []
    for instance, cell, *_ in SPARES + INPUT_TIES:
        master = components.get(instance)
        if master is None:
            found.append(f"{instance} ({cell}) not placed")
        elif master != cell:
            found.append(f"{instance} is placed as a {master}, not {cell}")
    masters = set(components.values())
    for cell in PHYSICAL:
        if cell not in masters:
            found.append(f"no {cell} placed")
    return found


# ----------------------------------------------------------------------------
# Spares
# ----------------------------------------------------------------------------

def problems(instances, outputs):
    """Each spare missing, of the wrong cell, or wired other than lag_top.v."""
    found = []
    low = {}
    for tie, tie_cell, tie_pin in INPUT_TIES:
        if tie not in instances:
            found.append(f"{tie} ({tie_cell}) missing")
        elif instances[tie].cell != tie_cell:
            found.append(f"{tie} is a {instances[tie].cell}, not {tie_cell}")
        else:
            low[tie] = instances[tie].pins.get(tie_pin)

    for instance, cell, output, port, inputs, tie in SPARES:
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
            if low.get(tie) is None or spare.pins.get(pin) != low[tie]:
                found.append(f"{instance}.{pin} is not held by {tie}")
    return found


def source_text(path, what):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise SpareError(f"{path}: {what} missing")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 blocks/lag/spares.py")
    parser.add_argument("netlist")
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--def", dest="placed", help="placed DEF of the same block")
    args = parser.parse_args(argv)

    try:
        instances, outputs = read(source_text(args.netlist, "netlist"), args.top, args.netlist)
        found = problems(instances, outputs)
        if args.placed:
            components = read_def(source_text(args.placed, "DEF"), args.placed)
            found += placed_problems(components)
    except SpareError as error:
        print(f"lag spares: FAIL {error}")
        return 1

    for problem in found:
        print(f"lag spares: FAIL {problem}")
    if found:
        return 1

    counts = cell_counts(instances)
    if args.placed:
        counts = Counter(components.values())
    for cell, count in sorted(counts.items()):
        print(f"{cell:<20} {count:>5}")
    print(f"lag spares: PASS {len(SPARES) + len(INPUT_TIES)} spare instances in {args.netlist}")
    if args.placed:
        physical = ", ".join(f"{counts[cell]} {cell}" for cell in PHYSICAL)
        print(f"lag spares: PASS {physical} in {args.placed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
