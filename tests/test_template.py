# ============================================================================
# test_template.py        row template against the rule table
# ============================================================================

import tomllib

import pytest

from pecan import template
from conftest import ROOT

CHOICES = ROOT / "template" / "pecan_hv.toml"


def choices():
    return tomllib.loads(CHOICES.read_text())


# ----------------------------------------------------------------------------
# Positions from the committed table
# ----------------------------------------------------------------------------

def test_vertical_stack(row):
    assert row.height == pytest.approx(5.04)
    assert row.nmos_bottom == pytest.approx(0.58)
    assert row.nmos_top == pytest.approx(1.66)
    assert row.nwell_bottom == pytest.approx(2.06)
    assert row.pmos_bottom == pytest.approx(2.46)
    assert row.pmos_top == pytest.approx(4.46)
    assert row.psd_top == pytest.approx(4.86)
    assert row.nwell_top == pytest.approx(5.43)
    assert row.marker_grow == pytest.approx(0.42)


def test_tracks(row):
    assert (row.first_track, row.last_track) == (2, 10)
    assert row.channel_y == pytest.approx(2.10)
    assert row.column_x(0) == pytest.approx(0.24)
    assert row.column_x(2) == pytest.approx(1.20)


# ----------------------------------------------------------------------------
# Positions move with the rules
# ----------------------------------------------------------------------------

def test_nmos_band_follows_psd_j1(patched_table):
    row = template.derive(choices(), patched_table(pSD_j1=0.35))
    assert row.nmos_bottom == pytest.approx(0.53)
    assert row.nmos_top == pytest.approx(1.61)
    assert row.pmos_bottom == pytest.approx(2.46)


def test_pmos_band_follows_psd_i1(patched_table):
    row = template.derive(choices(), patched_table(pSD_i1=0.35))
    assert row.pmos_top == pytest.approx(4.51)
    assert row.pmos_bottom == pytest.approx(2.51)
    assert row.nwell_bottom == pytest.approx(2.16)
    assert row.nmos_top == pytest.approx(1.66)


def test_stripe_follows_contact_enclosure(patched_table):
    stated = choices()
    stated["bands"]["nmos_width"] = 1.06
    row = template.derive(stated, patched_table(Cnt_c=0.08))
    assert row.stripe_half == pytest.approx(0.16)
    assert row.nmos_bottom == pytest.approx(0.59)
    assert row.pmos_top == pytest.approx(4.45)
    assert row.nwell_bottom == pytest.approx(2.05)


# ----------------------------------------------------------------------------
# Choices that break a rule
# ----------------------------------------------------------------------------

def test_nmos_width_at_limit(table):
    stated = choices()
    stated["bands"]["nmos_width"] = 1.08
    template.derive(stated, table)


def test_nmos_width_past_limit(table):
    stated = choices()
    stated["bands"]["nmos_width"] = 1.085
    with pytest.raises(template.TemplateError, match="pSD.j1"):
        template.derive(stated, table)


def test_wider_psd_j1_breaks_channel(patched_table):
    with pytest.raises(template.TemplateError, match="pSD.j1"):
        template.derive(choices(), patched_table(pSD_j1=0.405))


def test_channel_track_next_to_rail(table):
    stated = choices()
    stated["tracks"]["channel"] = 1
    with pytest.raises(template.TemplateError, match="channel track 1"):
        template.derive(stated, table)


def test_missing_template(table, tmp_path):
    with pytest.raises(template.TemplateError, match="missing"):
        template.load(tmp_path / "none.toml", table)


def test_garbled_template(table, tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[site]\nwidth = 0.4.8\n")
    with pytest.raises(template.TemplateError):
        template.load(path, table)


def test_missing_choice(table, tmp_path):
    path = tmp_path / "short.toml"
    path.write_text(CHOICES.read_text().replace("gate_margin", "gate_edge"))
    with pytest.raises(template.TemplateError, match="gate_margin"):
        template.load(path, table)
