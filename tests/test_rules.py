# ============================================================================
# test_rules.py        rule table build, write and load
# ============================================================================

import json
import os
import re
import shutil
from pathlib import Path

import pytest

from pecan import rules as R

REPOSITORY = Path(__file__).resolve().parents[1]
COMMITTED  = REPOSITORY / "rules" / "sg13g2.tsv"
REGENERATE = ("python -m pecan.rules --pdk-root $PDK_ROOT --kit ihp-sg13g2 "
              "--out rules/sg13g2.tsv")


# ----------------------------------------------------------------------------
# Fixtures and helpers
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def installed_kit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set, so the kit's DRC deck cannot be read")
    root = Path(pdk_root) / "ihp-sg13g2"
    for rel in (R.JSON_DECK, R.MAXIMAL_DECK):
        if not (root / rel).is_file():
            pytest.fail(f"kit deck {root / rel} not found, check PDK_ROOT")
    return root


@pytest.fixture
def kit(installed_kit, tmp_path):
    """Scratch kit root holding copies of the two deck files."""
    root = tmp_path / "ihp-sg13g2"
    for rel in (R.JSON_DECK, R.MAXIMAL_DECK):
        (root / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(installed_kit / rel, root / rel)
    return root


def _patch(path, old, new, count=1):
    text = path.read_text(encoding="utf-8")
    assert text.count(old) == count, old
    path.write_text(text.replace(old, new), encoding="utf-8")


def _maximal_body(kit, name):
    """Maximal deck path and the '-> do' body of the named rule."""
    path = kit / R.MAXIMAL_DECK
    text = path.read_text(encoding="utf-8")
    match = re.search(r'-> do\n((?:(?!-> ).*\n)*?)end\.\(\)\.output\("%s"'
                      % re.escape(name), text)
    assert match, name
    return path, match.group(1)


def _raises(match, function, *args):
    with pytest.raises(R.RuleError, match=re.escape(match)) as error:
        function(*args)
    return str(error.value)


# ----------------------------------------------------------------------------
# Build from the kit's deck
# ----------------------------------------------------------------------------

def test_build_real_deck(installed_kit):
    rows = R.build(installed_kit)
    assert [row.name for row in rows] == [spec.name for spec in R.RULES]
    by_name = {row.name: row for row in rows}
    assert by_name["Gat.b1"].value == "0.25"
    assert by_name["Cnt.f"].value == "0.11"
    assert by_name["grid"].kind == "grid"
    assert by_name["M1.d"].kind == "area"

    # Value line in each deck
    nwell = by_name["NW.c1.dig"]
    assert (nwell.value, nwell.kind, nwell.source) == ("0.31", "enclosure",
                                                       R.MAXIMAL_DECK)
    maximal = (installed_kit / R.MAXIMAL_DECK).read_text().splitlines()
    assert "0.31.um" in maximal[nwell.line - 1]
    default = (installed_kit / R.JSON_DECK).read_text().splitlines()
    line = default[by_name["Gat.b1"].line - 1]
    assert '"Gat_b1"' in line and "0.25" in line

    for row in rows:
        assert float(row.value) >= 0 and row.line >= 1


def test_missing_deck_names_file_and_first_rule(kit):
    (kit / R.MAXIMAL_DECK).unlink()
    message = _raises("M2.c1", R.build, kit)
    assert "sg13g2_maximal.drc" in message and "not found" in message
    (kit / R.JSON_DECK).unlink()
    message = _raises("grid", R.build, kit)
    assert "sg13g2_tech_default.json" in message


def test_rule_missing_from_json(kit):
    path = kit / R.JSON_DECK
    data = json.loads(path.read_text())
    del data["drc_rules"]["Cnt_c_digibnd"]
    path.write_text(json.dumps(data, indent=4))
    message = _raises("Cnt.c.digibnd", R.build, kit)
    assert "Cnt_c_digibnd" in message
    assert "sg13g2_tech_default.json" in message


@pytest.mark.parametrize("garbled", ['0.2x5', '"0.2x5"', '"No value"',
                                     'true', '-0.25'])
def test_garbled_json_value(kit, garbled):
    _patch(kit / R.JSON_DECK, '"Gat_b1": 0.25', f'"Gat_b1": {garbled}')
    _raises("Gat.b1", R.build, kit)


def test_unlisted_text_entry_is_ignored(kit):
    # The kit itself gives LBE_h as "No value", and LBE_h is not listed.
    data = json.loads((kit / R.JSON_DECK).read_text())
    assert isinstance(data["drc_rules"]["LBE_h"], str)
    assert len(R.build(kit)) == len(R.RULES)


def test_maximal_literal_removed(kit):
    path, body = _maximal_body(kit, "NW.d1.dig")
    assert body.count("0.31.um") == 1
    _patch(path, body, body.replace("0.31.um", "nw_d1_dig"))
    message = _raises("NW.d1.dig", R.build, kit)
    assert "no N.NN.um literal" in message


def test_maximal_two_literals(kit):
    path, body = _maximal_body(kit, "NW.c1.dig")
    _patch(path, body, body.replace("0.31.um", "0.31.um, 0.5.um"))
    message = _raises("NW.c1.dig", R.build, kit)
    assert "2 N.NN.um literals" in message


def test_maximal_output_missing(kit):
    _patch(kit / R.MAXIMAL_DECK, '.output("NW.e1.dig"', '.output("NW.e1.x"')
    _raises("NW.e1.dig", R.build, kit)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_cli_refuses_unknown_kit(installed_kit, tmp_path, capsys):
    out = tmp_path / "x.tsv"
    status = R.main(["--pdk-root", str(installed_kit.parent), "--kit", "nokit",
                     "--out", str(out)])
    error = capsys.readouterr().err
    assert status == 1 and not out.exists()
    assert "no DRC deck" in error and "nokit" in error
    assert len(error.strip().splitlines()) == 1


def test_cli_missing_deck(kit, tmp_path, capsys):
    (kit / R.JSON_DECK).unlink()
    status = R.main(["--pdk-root", str(kit.parent), "--kit", "ihp-sg13g2",
                     "--out", str(tmp_path / "x.tsv")])
    error = capsys.readouterr().err
    assert status == 1 and len(error.strip().splitlines()) == 1
    assert "sg13g2_tech_default.json" in error and "grid" in error


def test_cli_writes_table(kit, tmp_path, capsys):
    out = tmp_path / "build" / "rules" / "sg13g2.tsv"
    status = R.main(["--pdk-root", str(kit.parent), "--kit", "ihp-sg13g2",
                     "--out", str(out)])
    assert status == 0
    said = capsys.readouterr().out.strip()
    assert str(len(R.RULES)) in said and str(out) in said
    lines = out.read_text().splitlines()
    assert lines[0].startswith("#") and "pecan/rules.py" in lines[0]
    assert lines[1].split("\t") == list(R.COLUMNS)
    assert len(lines) == 2 + len(R.RULES)


# ----------------------------------------------------------------------------
# Table read
# ----------------------------------------------------------------------------

def test_round_trip(installed_kit, tmp_path):
    rows = R.build(installed_kit)
    table = R.load(R.write(rows, tmp_path / "t.tsv"))
    assert dict(table) == {row.name: float(row.value) for row in rows}
    assert table["Gat.b1"] == 0.25
    assert table.kind("M1.d") == "area"
    assert table.source("NW.c1.dig").startswith(R.MAXIMAL_DECK + ":")
    with pytest.raises(TypeError):
        table["Gat.b1"] = 0.3


def test_load_refuses_unknown_name(installed_kit, tmp_path):
    table = R.load(R.write(R.build(installed_kit), tmp_path / "t.tsv"))
    _raises("Gat.zz", table.__getitem__, "Gat.zz")
    _raises("Gat.zz", table.kind, "Gat.zz")
    assert "Gat.zz" not in table and table.get("Gat.zz") is None


@pytest.mark.parametrize("row, what", [
    ("Gat.b1\t0.2x5\tspace\tdeck\t74",                               "Gat.b1"),
    ("Gat.b1\t0.25\tspace\tdeck",                                    "line 3"),
    ("Gat.b1\t0.25\twidthish\tdeck\t74",                             "Gat.b1"),
    ("Gat.b1\t0.25\tspace\tdeck\t74\nGat.b1\t0.3\tspace\tdeck\t74",  "Gat.b1"),
])
def test_load_refuses_garbled_row(tmp_path, row, what):
    path = tmp_path / "t.tsv"
    path.write_text("# test\n" + "\t".join(R.COLUMNS) + "\n" + row + "\n")
    _raises(what, R.load, path)


def test_load_refuses_missing_file(tmp_path):
    _raises("nothere.tsv", R.load, tmp_path / "nothere.tsv")


def test_committed_table_matches_kit(installed_kit):
    if not COMMITTED.is_file():
        pytest.fail(f"rules/sg13g2.tsv is missing, generate it with "
                    f"{REGENERATE}")
    table = R.load(COMMITTED)
    assert dict(table) == {row.name: float(row.value)
                           for row in R.build(installed_kit)}
