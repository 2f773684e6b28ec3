# ============================================================================
# settings.py        flow variables of the lag block as printed
# ============================================================================

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

LAG = Path(__file__).resolve().parent

# Each variable the block replaces, with its value. A value that starts with
# a slash is a file, matched at the end of the printed path.
# variable                  value
EXPECTED = {
    "PLACE_SITE":             "pecan_hv_site",
    "TIEHI_CELL_AND_PORT":    "pecan_hv_tiehi L_HI",
    "TIELO_CELL_AND_PORT":    "pecan_hv_tielo L_LO",
    "MIN_BUF_CELL_AND_PORTS": "pecan_hv_buf_1 A X",
    "ABC_DRIVER_CELL":        "pecan_hv_buf_1",
    "DONT_USE_CELLS":         "",
    "FILL_CELLS":             "pecan_hv_fill_1 pecan_hv_fill_2",
    "PWR_NETS_VOLTAGES":      "VDD 3.3",
    "SC_LEF":                 "/lef/pecan_hv.lef",
    "LIB_FILES":              "/lib/pecan_hv_tt_3p30V_25C.lib",
    "MAKE_TRACKS":            "/blocks/lag/tracks.tcl",
    "PDN_TCL":                "/blocks/lag/pdn.tcl",
    "TAPCELL_TCL":            "/blocks/lag/tapcell.tcl",
}


class SettingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Printed values
# ----------------------------------------------------------------------------

def printed(folder, variables):
    """Values that make print-VARIABLE gives in the block's folder."""
    if shutil.which("make") is None:
        raise SettingError("make is not installed")
    command = ["make", "--no-print-directory", "-C", str(folder)]
    command += [f"print-{variable}" for variable in variables]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        detail = (result.stderr.strip() or result.stdout.strip()).splitlines()
        raise SettingError(f"make print failed: {detail[-1] if detail else 'no output'}")

    values = {}
    for line in result.stdout.splitlines():
        variable, colon, value = line.partition(":")
        if not colon or variable not in variables:
            raise SettingError(f"line '{line}' does not parse")
        values[variable] = " ".join(value.split())
    missing = [variable for variable in variables if variable not in values]
    if missing:
        raise SettingError(f"no value printed for {', '.join(missing)}")
    return values


def gds_files(folder):
    """One GDS for each drawn cell, from the project's build."""
    root = Path(folder).resolve().parents[1]
    cells = sorted(path.stem for path in (root / "cells").glob("*.stick"))
    if not cells:
        raise SettingError(f"{root / 'cells'}: no stick diagrams")
    return [f"/build/gds/{cell}.gds" for cell in cells]


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def matches(value, expected):
    if expected.startswith("/"):
        return value.endswith(expected) and " " not in value
    return value == expected


def problems(values, expected):
    found = []
    for variable, want in expected.items():
        value = values[variable]
        if isinstance(want, list):
            parts = value.split()
            if len(parts) != len(want) or not all(map(matches, parts, want)):
                found.append(f"{variable} is '{value}', not the {len(want)} files of the library")
        elif not matches(value, want):
            found.append(f"{variable} is '{value}', not '{want}'")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 blocks/lag/settings.py")
    parser.add_argument("--folder", default=str(LAG), help="folder of the block's Makefile")
    args = parser.parse_args(argv)

    try:
        expected = dict(EXPECTED, GDS_FILES=gds_files(args.folder))
        found = problems(printed(args.folder, list(expected)), expected)
    except SettingError as error:
        print(f"lag settings: FAIL {error}")
        return 1

    for problem in found:
        print(f"lag settings: FAIL {problem}")
    if found:
        return 1
    print(f"lag settings: PASS {len(expected)} variables")
    return 0


if __name__ == "__main__":
    sys.exit(main())
