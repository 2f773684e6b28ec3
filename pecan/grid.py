# ============================================================================
# grid.py        table indices and Liberty units
# ============================================================================

import re

SLEWS            = (0.03e-9, 0.1e-9, 0.3e-9, 0.8e-9, 2.0e-9)      # 20 % to 80 %
LOADS            = (2e-15, 6e-15, 15e-15, 35e-15, 80e-15)          # at drive 1
CONSTRAINT_SLEWS = (0.03e-9, 0.3e-9, 2.0e-9)

# Liberty units: ns, pF, pJ, pW
NS, PF, PJ, PW = 1e9, 1e12, 1e12, 1e12


def drive(name):
    found = re.search(r"_(\d+)$", name)
    return int(found.group(1)) if found else 1


def loads(name):
    """Output loads of a cell's tables. The smallest stays at its drive-1
    value, so that the table of a strong cell still covers a short net."""
    scale = drive(name)
    return (LOADS[0],) + tuple(load * scale for load in LOADS[1:])
