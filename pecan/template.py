# ============================================================================
# template.py        row template derived from the rule table
# ============================================================================

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path


class TemplateError(Exception):
    pass


# ----------------------------------------------------------------------------
# Grid arithmetic
# ----------------------------------------------------------------------------

def snap_up(value, grid):
    return round(math.ceil(round(value / grid, 6)) * grid, 6)


def snap_down(value, grid):
    return round(math.floor(round(value / grid, 6)) * grid, 6)


def on_grid(value, grid):
    return abs(value / grid - round(value / grid)) < 1e-6


# ----------------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Template:
    site_name:       str
    site_width:      float
    track_pitch:     float
    height:          float
    grid:            float
    rail_width:      float
    stripe_half:     float
    stripe_psd_half: float
    nmos_bottom:     float
    nmos_top:        float
    nwell_bottom:    float
    pmos_bottom:     float
    pmos_top:        float
    psd_top:         float
    nwell_top:       float
    nwell_side:      float
    marker_grow:     float
    channel_track:   int
    first_track:     int
    last_track:      int
    gate_margin:     float
    activ_margin:    float
    metal_margin:    float
    poly_margin:     float

    def track_y(self, track):
        return round(track * self.track_pitch, 6)

    def column_x(self, index):
        return round(self.site_width / 2 + index * self.site_width, 6)

    @property
    def channel_y(self):
        return self.track_y(self.channel_track)

    def usable(self, track):
        return self.first_track <= track <= self.last_track


def load(path, rules):
    try:
        choices = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise TemplateError(f"{path}: template file missing")
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: {error}")
    try:
        return derive(choices, rules)
    except KeyError as error:
        raise TemplateError(f"{path}: choice {error} missing")


def derive(choices, rules):
    site = choices["site"]
    grid = rules["grid"]
    pitch = site["track_pitch"]
    height = round(site["tracks"] * pitch, 6)
    rail_width = choices["rails"]["width"]

    # Vertical stack
    stripe_half = rules["Cnt.a"] / 2 + rules["Cnt.c"]
    stripe_psd_half = stripe_half + rules["pSD.c1"]
    nmos_bottom = stripe_psd_half + rules["pSD.j1"]
    nmos_top = nmos_bottom + choices["bands"]["nmos_width"]
    pmos_top = height - stripe_half - rules["pSD.d1"] - rules["pSD.i1"]
    pmos_bottom = pmos_top - choices["bands"]["pmos_width"]
    nwell_bottom = pmos_bottom - rules["pSD.i1"]
    psd_top = pmos_top + rules["pSD.i1"]
    nwell_top = height + stripe_half + rules["NW.e1.dig"]

    # Metal1 tracks clear of the rails
    rail_half = rail_width / 2
    first_track = None
    for track in range(site["tracks"] + 1):
        if track * pitch - rules["M1.a"] / 2 - rail_half >= rules["M1.e"] - 1e-9:
            first_track = track
            break
    if first_track is None:
        raise TemplateError("no Metal1 track clears the rails")
    last_track = site["tracks"] - first_track

    template = Template(
        site_name       = site["name"],
        site_width      = site["width"],
        track_pitch     = pitch,
        height          = height,
        grid            = grid,
        rail_width      = rail_width,
        stripe_half     = round(stripe_half, 6),
        stripe_psd_half = round(stripe_psd_half, 6),
        nmos_bottom     = round(nmos_bottom, 6),
        nmos_top        = round(nmos_top, 6),
        nwell_bottom    = round(nwell_bottom, 6),
        pmos_bottom     = round(pmos_bottom, 6),
        pmos_top        = round(pmos_top, 6),
        psd_top         = round(psd_top, 6),
        nwell_top       = round(nwell_top, 6),
        nwell_side      = rules["NW.e1.dig"],
        marker_grow     = round(stripe_half + rules["TGO.a"], 6),
        channel_track   = choices["tracks"]["channel"],
        first_track     = first_track,
        last_track      = last_track,
        gate_margin     = choices["sides"]["gate_margin"],
        activ_margin    = snap_up(rules["Act.b"] / 2, grid),
        metal_margin    = snap_up(rules["M1.b"] / 2, grid),
        poly_margin     = snap_up(rules["Gat.b"] / 2, grid),
    )
    check(template, rules)
    return template


# ----------------------------------------------------------------------------
# Rule checks on the stated choices
# ----------------------------------------------------------------------------

def check(template, rules):
    t = template
    failures = []

    def need(condition, text):
        if not condition:
            failures.append(text)

    tolerance = 1e-9
    channel_low = t.channel_y - rules["Cnt.a"] / 2
    channel_high = t.channel_y + rules["Cnt.a"] / 2

    need(t.nmos_top - t.nmos_bottom >= rules["Act.a"] - tolerance,
         "NMOS band narrower than Act.a")
    need(t.pmos_top - t.pmos_bottom >= rules["Act.a"] - tolerance,
         "PMOS band narrower than Act.a")
    need(t.nwell_bottom - t.nmos_top >= rules["pSD.j1"] - tolerance,
         "gate channel breaks pSD.j1 below the PMOS pSD")
    need(t.nwell_bottom - t.nmos_top >= rules["NW.d1.dig"] - tolerance,
         "gate channel breaks NW.d1.dig")
    need(t.pmos_bottom - t.nwell_bottom >= rules["NW.c1.dig"] - tolerance,
         "gate channel breaks NW.c1.dig")
    need(channel_low - t.nmos_top >= rules["Cnt.e"] - tolerance,
         "channel track breaks Cnt.e to the NMOS band")
    need(t.pmos_bottom - channel_high >= rules["Cnt.e"] - tolerance,
         "channel track breaks Cnt.e to the PMOS band")
    need(t.nmos_bottom - rules["Gat.c"] - t.stripe_half >= rules["Gat.d"] - tolerance,
         "NMOS gate end breaks Gat.d to the p+ stripe")
    need(t.height - t.stripe_half - t.pmos_top - rules["Gat.c"] >= rules["Gat.d"] - tolerance,
         "PMOS gate end breaks Gat.d to the n+ stripe")
    need(t.rail_width >= rules["M1.a"] - tolerance,
         "rail narrower than M1.a")
    need(t.rail_width / 2 >= rules["Cnt.a"] / 2 + rules["M1.c"] - tolerance,
         "rail does not cover the stripe contacts")
    need(t.usable(t.channel_track),
         f"channel track {t.channel_track} lies outside tracks "
         f"{t.first_track} to {t.last_track}")
    need(t.site_width >= rules["Cnt.a"] + rules["Cnt.b"] - tolerance,
         "site narrower than the stripe contact pitch")
    need(t.gate_margin >= rules["Gat.b1"] / 2 - tolerance,
         "side gate margin breaks Gat.b1 between neighbours")

    for name in ("site_width", "height", "rail_width", "nmos_bottom", "nmos_top",
                 "nwell_bottom", "pmos_bottom", "pmos_top", "psd_top",
                 "nwell_top", "marker_grow", "gate_margin"):
        need(on_grid(getattr(t, name), t.grid), f"{name} is off the {t.grid} um grid")
    need(on_grid(t.rail_width / 2, t.grid), "rail half width is off grid")

    if failures:
        raise TemplateError("; ".join(failures))
