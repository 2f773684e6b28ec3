# ============================================================================
# conftest.py        shared fixtures: rule table, row template and kit
# ============================================================================

import os
from pathlib import Path

import pytest

from pecan import rules, template

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT   = "ihp-sg13g2"


@pytest.fixture
def table():
    return rules.load(ROOT / "rules" / "sg13g2.tsv")


@pytest.fixture
def row(table):
    return template.load(ROOT / "template" / "pecan_hv.toml", table)


@pytest.fixture
def patched_table(tmp_path):
    """Copy of the committed table with some rule values replaced."""
    def patch(**values):
        lines = []
        for line in (ROOT / "rules" / "sg13g2.tsv").read_text().splitlines():
            fields = line.split("\t")
            key = fields[0].replace(".", "_")
            if key in values:
                fields[1] = str(values.pop(key))
            lines.append("\t".join(fields))
        assert not values, f"rules not in the table: {values}"
        path = tmp_path / "sg13g2.tsv"
        path.write_text("\n".join(lines) + "\n")
        return rules.load(path)
    return patch


def pdk_root():
    """The kit's root, read from PDK_ROOT at the time of the call."""
    value = os.environ.get("PDK_ROOT")
    if not value:
        pytest.fail(f"PDK_ROOT is not set, so the kit {KIT} cannot be found")
    root = Path(value)
    if not (root / KIT).is_dir():
        pytest.fail(f"PDK_ROOT is {value}, which holds no {KIT}")
    return root
