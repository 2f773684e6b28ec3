# ============================================================================
# test_speed.py        Liberty speed estimates against signoff's figures
# ============================================================================

import hashlib
import json

import pytest

from pecan import ngspice, speed
from pecan.speed import SpeedError
from conftest import CASES, ROOT

CASE    = CASES / "speed"
LEAVES  = CASE / "leaves"
LINEAR  = CASE / "linear.lib"
REPORT  = ROOT / "tests" / "fixtures" / "speed" / "report.json"
LIMITS  = ROOT / "signoff" / "pecan.limits.toml"
NS, PF, FF = 1e-9, 1e-12, 1e-15


def corner(name="tt"):
    return ngspice.corners(ROOT / "signoff" / "pecan.limits.toml")[name]


def linear(path=LINEAR):
    return speed.Library(path, corner())


def edited(tmp_path, old, new):
    text = LINEAR.read_text()
    assert text.count(old) == 1
    path = tmp_path / LINEAR.name
    path.write_text(text.replace(old, new))
    return path


# ----------------------------------------------------------------------------
# Hand calculation on the linear tables, in ns and pF
# ----------------------------------------------------------------------------

INVERTER_A = 0.005
REGISTER_D = 0.003
CLOCK_PIN  = 0.004


def hand_ring(wire=0.0):
    """Stage delay and transitions, the fixed point solved in closed form."""
    load = INVERTER_A * 12 / 11 + wire

    # rise = 0.02 + 0.2 fall + 4 load, fall = 0.01 + 0.1 rise + 2 load
    rise = (0.02 + 0.2 * 0.01 + (4 + 0.2 * 2) * load) / (1 - 0.2 * 0.1)
    fall = 0.01 + 0.1 * rise + 2 * load
    rise_delay = 0.03 + 0.3 * fall + 5 * load
    fall_delay = 0.02 + 0.1 * rise + 3 * load
    swapped = (0.03 + 0.3 * rise + 5 * load + 0.02 + 0.1 * fall + 3 * load) / 2
    return (rise_delay + fall_delay) / 2, rise, fall, swapped


def hand_divider(q_wire=0.0, d_wire=0.0, clock_wire=0.0, source=0.1):
    """Loop delay with Q rising and with Q falling."""
    q_load = 2 * INVERTER_A + q_wire
    d_load = REGISTER_D + d_wire
    clock = 0.02 + 0.1 * source + 5 * (CLOCK_PIN + clock_wire)

    # Q rises, D falls
    q_rise = 0.03 + 4 * q_load
    d_fall = 0.01 + 0.1 * q_rise + 2 * d_load
    rising = (0.2 + 0.1 * clock + 3 * q_load) + (0.02 + 0.1 * q_rise + 3 * d_load) \
        + (0.05 + 0.3 * d_fall - 0.05 * clock)

    # Q falls, D rises
    q_fall = 0.02 + 3 * q_load
    d_rise = 0.02 + 0.2 * q_fall + 4 * d_load
    falling = (0.25 + 0.05 * clock + 2 * q_load) + (0.03 + 0.3 * q_fall + 5 * d_load) \
        + (0.1 + 0.2 * d_rise + 0.1 * clock)
    return rising, falling


# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------

def test_ring_stage_matches_the_hand_calculation():
    stage, rise, fall, swapped = hand_ring()
    found = speed.ring(linear())
    assert found.rise_transition == pytest.approx(rise * NS, rel=1e-6, abs=0)
    assert found.fall_transition == pytest.approx(fall * NS, rel=1e-6, abs=0)
    assert found.stage == pytest.approx(stage * NS, rel=1e-6, abs=0)
    assert found.frequency == pytest.approx(1 / (22 * stage * NS), rel=1e-6, abs=0)

    # Swapped edges would move the stage by far more than the tolerance
    assert abs(swapped - stage) / stage > 0.03


def test_ring_hand_figure_at_one_point():
    assert hand_ring()[0] == pytest.approx(0.0530055, abs=1e-6)


def test_ring_fixed_point_step_limit():
    steps = speed.ring(linear()).steps
    assert steps > 1
    speed.ring(linear(), limit=steps)
    with pytest.raises(SpeedError, match=f"after {steps - 1} steps"):
        speed.ring(linear(), limit=steps - 1)


def test_ring_load_just_inside_and_past_the_table():
    pins = INVERTER_A * 12 / 11
    speed.ring(linear(), (0.0499 - pins) * PF)
    with pytest.raises(SpeedError, match="lies outside the table"):
        speed.ring(linear(), (0.0501 - pins) * PF)


# ----------------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------------

def test_divider_matches_the_hand_calculation():
    rising, falling = hand_divider()
    assert (rising, falling) == pytest.approx((0.3254, 0.4459), abs=1e-9)
    found = speed.divider(linear())
    assert found.clock_transition == pytest.approx(0.05 * NS, rel=1e-9, abs=0)
    assert found.loops["rise"].delay == pytest.approx(rising * NS, rel=1e-6, abs=0)
    assert found.loops["fall"].delay == pytest.approx(falling * NS, rel=1e-6, abs=0)
    assert found.worst.edge == "fall"
    assert found.fmax == pytest.approx(1 / (falling * NS), rel=1e-6, abs=0)


def test_divider_worst_is_the_rising_loop_when_it_is_slower(tmp_path):
    path = edited(tmp_path, 'values ("0.204, 0.351", "0.253, 0.4");',
                  'values ("0.504, 0.651", "0.553, 0.7");')
    rising, falling = hand_divider()
    rising += 0.3
    found = speed.divider(linear(path))
    assert rising > falling
    assert found.worst.edge == "rise"
    assert found.fmax == pytest.approx(1 / (rising * NS), rel=1e-6, abs=0)


@pytest.mark.parametrize("delays, worst", [((2.0, 1.0), "rise"), ((1.0, 2.0), "fall")])
def test_divider_worst_in_both_orders(delays, worst):
    loops = {edge: speed.Loop(edge, delay, 0.0, 0.0, 0.0, 0.0)
             for edge, delay in zip(("rise", "fall"), delays)}
    found = speed.Divider(0.0, 0.0, 0.0, 0.0, loops)
    assert found.worst.edge == worst
    assert found.fmax == pytest.approx(0.5)


# ----------------------------------------------------------------------------
# Bench wire from flat extractions
# ----------------------------------------------------------------------------

def copied(tmp_path, source, old, new):
    text = source.read_text()
    assert text.count(old) == 1
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def femtofarads(values):
    return {net: value / FF for net, value in values.items()}


def test_leaf_pin_wiring_matches_the_hand_sum():
    inverter = speed.pin_wiring(speed.INVERTER, ["A", "Y"], [LEAVES])
    assert femtofarads(inverter) == pytest.approx({"A": 0.5, "Y": 0.4}, rel=1e-9, abs=0)
    register = speed.pin_wiring(speed.REGISTER, ["CLK", "D", "Q"], [LEAVES])
    assert femtofarads(register) == pytest.approx({"CLK": 0.53, "D": 0.38, "Q": 0.75},
                                                  rel=1e-9, abs=0)


def test_ring_bench_wire_matches_the_hand_sum():
    wires = speed.bench_wire(CASE / "ring_flat.spice", speed.RING, speed.RING_PINS, [LEAVES])
    assert list(wires) == list(speed.RING_NETS)

    # Two inputs and one output on n1 (2 x 0.5 + 0.4), one of each elsewhere
    assert wires["n1"].total / FF == pytest.approx(1.5, rel=1e-9, abs=0)
    assert wires["n1"].leaves / FF == pytest.approx(1.4, rel=1e-9, abs=0)
    assert wires["n2"].leaves / FF == pytest.approx(0.9, rel=1e-9, abs=0)
    for stage in range(1, 12):
        assert wires[f"n{stage}"].added / FF == pytest.approx(stage * 0.1, rel=1e-9, abs=0)

    mean = sum(wire.added for wire in wires.values()) / 11
    assert mean / FF == pytest.approx(0.6, rel=1e-9, abs=0)
    found = speed.ring(linear(), mean)
    assert found.stage == pytest.approx(hand_ring(mean / PF)[0] * NS, rel=1e-6, abs=0)


def test_divider_bench_wire_matches_the_hand_sum():
    wires = speed.bench_wire(CASE / "div2_flat.spice", speed.DIVIDER, speed.DIVIDER_PINS,
                             [LEAVES])
    assert femtofarads({net: wire.total for net, wire in wires.items()}) == \
        pytest.approx({"Q": 1.85, "D": 1.18, "CLK": 1.23}, rel=1e-9, abs=0)
    added = {net: wire.added for net, wire in wires.items()}
    assert femtofarads(added) == pytest.approx({"Q": 0.6, "D": 0.4, "CLK": 0.7},
                                               rel=1e-9, abs=0)

    found = speed.divider(linear(), added, source=0.08 * NS)
    rising, falling = hand_divider(0.0006, 0.0004, 0.0007, source=0.08)
    assert found.loops["rise"].delay == pytest.approx(rising * NS, rel=1e-6, abs=0)
    assert found.loops["fall"].delay == pytest.approx(falling * NS, rel=1e-6, abs=0)


def test_net_and_subcircuit_names_read_without_case():
    upper = speed.wire_capacitance(CASE / "div2_flat.spice", speed.DIVIDER, ["Q", "D", "CLK"])
    lower = speed.wire_capacitance(CASE / "div2_flat.spice", speed.DIVIDER.upper(),
                                   ["q", "d", "clk"])
    assert femtofarads(upper) == pytest.approx({"Q": 1.85, "D": 1.18, "CLK": 1.23},
                                               rel=1e-9, abs=0)
    assert list(lower.values()) == pytest.approx(list(upper.values()), rel=1e-9, abs=0)


def test_leaves_given_as_files_or_twice_the_same():
    files = [LEAVES / "pecan_hv_inv_1.spice", LEAVES / "pecan_hv_dffr_1.spice"]
    for sources in (files, files + [LEAVES]):
        wires = speed.bench_wire(CASE / "div2_flat.spice", speed.DIVIDER, speed.DIVIDER_PINS,
                                 sources)
        assert wires["Q"].added / FF == pytest.approx(0.6, rel=1e-9, abs=0)


@pytest.mark.parametrize("value, added", [("0.36f", 0.0), ("0.34f", None)])
def test_leaf_wiring_just_inside_and_past_a_net_total(tmp_path, value, added):
    # n1 then holds 1.36 or 1.34 fF against 1.4 fF of leaf pins
    path = copied(tmp_path, CASE / "ring_flat.spice", "Cw12 VSS n1 0.5f",
                  f"Cw12 VSS n1 {value}")
    if added is None:
        with pytest.raises(SpeedError, match="net n1 .* less than the 1.400 fF"):
            speed.bench_wire(path, speed.RING, speed.RING_PINS, [LEAVES])
    else:
        wires = speed.bench_wire(path, speed.RING, speed.RING_PINS, [LEAVES])
        assert wires["n1"].added == added
        assert wires["n2"].added / FF == pytest.approx(0.2, rel=1e-9, abs=0)


@pytest.mark.parametrize("name, bench, message", [
    ("ring_hierarchical.spice", speed.RING,    "x1, an instance of pecan_hv_inv_1"),
    ("div2_hierarchical.spice", speed.DIVIDER, "xtap_left, an instance of pecan_hv_tap_1"),
    ("ring_garbled.spice",      speed.RING,    "'0.7.1f' is not a SPICE number"),
    ("ring_missing_net.spice",  speed.RING,    "has no net n11"),
    ("div2_flat.spice",         speed.RING,    "no subcircuit pecan_hv_ring11"),
    ("absent.spice",            speed.RING,    "No such file"),
])
def test_bench_netlist_that_cannot_be_read_fails(name, bench, message):
    pins = speed.RING_PINS if bench == speed.RING else speed.DIVIDER_PINS
    with pytest.raises(SpeedError, match=message):
        speed.bench_wire(CASE / name, bench, pins, [LEAVES])


def test_missing_leaf_netlist_fails(tmp_path):
    with pytest.raises(SpeedError, match="no extraction of pecan_hv_dffr_1"):
        speed.bench_wire(CASE / "div2_flat.spice", speed.DIVIDER, speed.DIVIDER_PINS,
                         [LEAVES / "pecan_hv_inv_1.spice"])
    with pytest.raises(SpeedError, match="no extraction of pecan_hv_inv_1"):
        speed.bench_wire(CASE / "ring_flat.spice", speed.RING, speed.RING_PINS, [tmp_path])
    with pytest.raises(SpeedError, match="absent: no such file or folder"):
        speed.bench_wire(CASE / "ring_flat.spice", speed.RING, speed.RING_PINS,
                         [LEAVES, tmp_path / "absent"])


def test_missing_leaf_pin_fails(tmp_path):
    # A is still a net inside the cell, but no longer a pin
    path = copied(tmp_path, LEAVES / "pecan_hv_inv_1.spice",
                  ".subckt pecan_hv_inv_1 A Y VDD VSS", ".subckt pecan_hv_inv_1 IN Y VDD VSS")
    with pytest.raises(SpeedError, match="pecan_hv_inv_1 has no pin A"):
        speed.bench_wire(CASE / "ring_flat.spice", speed.RING, speed.RING_PINS, [path])


def test_leaf_given_twice_fails(tmp_path):
    path = copied(tmp_path, LEAVES / "pecan_hv_inv_1.spice", "Cw0 A VDD 0.2f",
                  "Cw0 A VDD 0.3f")
    with pytest.raises(SpeedError, match="pecan_hv_inv_1 is given twice"):
        speed.bench_wire(CASE / "ring_flat.spice", speed.RING, speed.RING_PINS,
                         [LEAVES, path])


def test_garbled_leaf_netlist_fails(tmp_path):
    path = copied(tmp_path, LEAVES / "pecan_hv_inv_1.spice", "Cw0 A VDD 0.2f",
                  "Cw0 A VDD 0.2.1f")
    with pytest.raises(SpeedError, match="'0.2.1f' is not a SPICE number"):
        speed.bench_wire(CASE / "ring_flat.spice", speed.RING, speed.RING_PINS, [path])


@pytest.mark.parametrize("bench, pins", [("pecan_hv_ring11", speed.RING_PINS),
                                         ("pecan_hv_div2",   speed.DIVIDER_PINS)])
def test_leaf_pins_follow_the_bench_schematic(bench, pins):
    netlist = ROOT / "spice" / f"{bench}.spice"
    found = {net.lower(): [] for net in pins}
    for _, line in speed.subcircuit(netlist, bench).lines:
        *nodes, cell = line.split()[1:]
        ports = speed.subcircuit(netlist, cell).ports
        assert len(ports) == len(nodes)
        for port, node in zip(ports, nodes):
            if node.lower() in found:
                found[node.lower()].append((cell, port))
    assert {net: sorted(net_pins) for net, net_pins in found.items()} == \
        {net.lower(): sorted(net_pins) for net, net_pins in pins.items()}


# ----------------------------------------------------------------------------
# Liberty that cannot be read
# ----------------------------------------------------------------------------

INVERTER_FALL = '''        cell_fall (delay_2x2) {
          values ("0.024, 0.171", "0.073, 0.22");
        }
'''
INVERTER_PIN = '''    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
'''


@pytest.mark.parametrize("old, new, estimate, message", [
    (INVERTER_FALL, "", "ring", "holds no cell_fall"),
    (INVERTER_PIN, "", "ring", "holds no pin A"),
    ("timing_type : setup_rising;", "timing_type : setup_falling;", "divider",
     "holds no setup_rising groups"),
    ("timing_sense : negative_unate;", "timing_sense : positive_unate;", "ring",
     "is not negative_unate"),
    ('time_unit : "1ns";', 'time_unit : "1min";', "ring", "time_unit is '1min'"),
    ('values ("0.038, 0.283"', 'values ("0.038; 0.283"', "ring", "not a list of numbers"),
    ("nom_voltage : 3.3;", "nom_voltage : 3;", "ring", "corner tt is 3.3 V"),
])
def test_broken_liberty_fails(tmp_path, old, new, estimate, message):
    path = edited(tmp_path, old, new)
    with pytest.raises(SpeedError, match=message):
        getattr(speed, estimate)(linear(path))


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text(LINEAR.read_text().rstrip().rstrip("}"))
    with pytest.raises(SpeedError, match="never closed"):
        linear(path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(SpeedError, match="Liberty file missing"):
        linear(tmp_path / "absent.lib")



# ----------------------------------------------------------------------------
# Sign-off figures
# ----------------------------------------------------------------------------

ROWS = {("tt", "ring.stage_ps"): "ring_stage_tt", ("tt", "div2.fmax_mhz"): "div2_fmax_tt",
        ("ss", "ring.stage_ps"): "ring_stage_ss", ("ss", "div2.fmax_mhz"): "div2_fmax_ss"}


def signed(edit=None):
    """The fixture report, with an edit applied to a copy."""
    report = json.loads(REPORT.read_text())
    if edit:
        edit(report)
    return report


def spec_of(report):
    return report["checks"]["spec"]


def value(row, new):
    def edit(report):
        spec_of(report)["figures"][f"spec.{row}"]["value"] = new
    return edit


def status(row, new):
    def edit(report):
        item = next(item for item in spec_of(report)["items"] if item["name"] == row)
        item["status"] = new
    return edit


def without_rows(*rows):
    def edit(report):
        spec = spec_of(report)
        spec["items"] = [item for item in spec["items"] if item["name"] not in rows]
        for row in rows:
            del spec["figures"][f"spec.{row}"]
    return edit


def without_figure(row):
    def edit(report):
        del spec_of(report)["figures"][f"spec.{row}"]
    return edit


def without_check(report):
    del report["checks"]["spec"]


def items_garbled(report):
    spec_of(report)["items"] = {"ring_stage_tt": "pass"}


def item_twice(report):
    spec_of(report)["items"].append(dict(spec_of(report)["items"][2]))


def item_nameless(report):
    del spec_of(report)["items"][3]["name"]


def test_rows_of_the_limits_file():
    # ring_stage_tt_goal takes the same figure and corner, and is a stretch row
    assert speed.spec_rows(LIMITS) == ROWS


def test_report_figures_at_each_corner():
    # The fixture also holds a failed area row and the errored lag row
    found = speed.report_figures(speed.load_report(REPORT), REPORT, ROWS)
    assert found == {("tt", "ring.stage_ps"): 54.7553, ("tt", "div2.fmax_mhz"): 1695.0,
                     ("ss", "ring.stage_ps"): 82.5676, ("ss", "div2.fmax_mhz"): 1092.08}


@pytest.mark.parametrize("edit, message", [
    (without_figure("div2_fmax_ss"),  r"no figure spec.div2_fmax_ss \(div2.fmax_mhz at ss\)"),
    (value("ring_stage_tt", "54.76"), r'spec.ring_stage_tt \(ring.stage_ps at tt\) is "54.76", '
                                      r"not a positive number"),
    (value("ring_stage_tt", "fast"),  r'is "fast", not a positive number'),
    (value("ring_stage_tt", None),    r"is null, not a positive number"),
    (value("ring_stage_tt", float("nan")), r"is NaN, not a positive number"),
    (value("ring_stage_tt", 0),       r"is 0, not a positive number"),
    (value("div2_fmax_ss", -1092.08), r"is -1092.08, not a positive number"),
    (value("div2_fmax_ss", True),     r"is true, not a positive number"),
    (status("div2_fmax_tt", "fail"),  r"row div2_fmax_tt, div2.fmax_mhz at tt, is fail"),
    (status("ring_stage_ss", "error"), r"row ring_stage_ss, ring.stage_ps at ss, is error"),
    (without_rows("ring_stage_ss"),   r"holds no row ring_stage_ss \(ring.stage_ps at ss\)"),
    (without_rows("ring_stage_ss", "div2_fmax_ss"),
     r"no figure at corner ss, as the spec check holds no row ring_stage_ss, div2_fmax_ss"),
    (without_check,                   r"holds no spec check"),
    (items_garbled,                   r"holds no items of the spec check"),
    (item_twice,                      r"holds row ring_stage_tt twice"),
    (item_nameless,                   r"spec item .*at most 170\) at ss.* has no name"),
], ids=["missing figure", "string", "word", "null", "nan", "zero", "negative", "boolean",
        "failed item", "errored item", "missing row", "missing corner", "missing check",
        "garbled items", "row twice", "item without a name"])
def test_report_that_cannot_be_read_fails(edit, message):
    with pytest.raises(SpeedError, match=message):
        speed.report_figures(signed(edit), REPORT, ROWS)


def test_missing_report_fails(tmp_path):
    with pytest.raises(SpeedError, match="No such file or directory, and signoff run writes it"):
        speed.load_report(tmp_path / "report.json")


@pytest.mark.parametrize("text, message", [(REPORT.read_text()[:600], "not JSON"),
                                           ("[]", "not a JSON object")])
def test_garbled_report_fails(tmp_path, text, message):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(SpeedError, match=message):
        speed.load_report(path)


RING_TT = 'max     = 100\nunit    = "ps"\ncorners = ["tt"]'
DIV2_SS = 'name    = "div2_fmax_ss"\nfigure  = "div2.fmax_mhz"'
RING_SS = 'max     = 170\nunit    = "ps"\ncorners = ["ss"]'


@pytest.mark.parametrize("old, new, message", [
    (RING_TT, RING_TT.replace('["tt"]', '["tt", "ss"]'),
     "row ring_stage_tt takes ring.stage_ps at tt, ss"),
    (RING_TT, RING_TT.replace('\ncorners = ["tt"]', ""),
     "row ring_stage_tt takes ring.stage_ps at every corner"),
    (DIV2_SS, DIV2_SS.replace("div2.fmax_mhz", "lag.fmax_mhz"),
     "no binding row takes div2.fmax_mhz at ss"),
    (RING_SS, RING_SS.replace('["ss"]', '["tt"]'),
     "rows ring_stage_tt and ring_stage_ss both take ring.stage_ps at tt"),
])
def test_limits_without_one_row_a_corner_fail(tmp_path, old, new, message):
    text = LIMITS.read_text()
    assert text.count(old) == 1
    path = tmp_path / LIMITS.name
    path.write_text(text.replace(old, new))
    with pytest.raises(SpeedError, match=message):
        speed.spec_rows(path)


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def test_report_of_other_inputs_fails():
    deck = ROOT / "benches" / "ring.sp"
    report = signed()
    report["inputs"] = {"benches/ring.sp": digest(deck)}
    speed.check_inputs(report, REPORT, ROOT, [deck])

    report["inputs"]["benches/ring.sp"] = "0" * 64
    with pytest.raises(SpeedError, match="benches/ring.sp has changed since the signoff run"):
        speed.check_inputs(report, REPORT, ROOT, [deck])
    del report["inputs"]["benches/ring.sp"]
    with pytest.raises(SpeedError, match="records no benches/ring.sp"):
        speed.check_inputs(report, REPORT, ROOT, [deck])


# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("estimate, measured, agrees", [
    (100.0, 120.0, True), (100.0, 120.1, False), (100.0, 80.0, True), (100.0, 79.9, False),
    (80.0, 96.0, True), (80.0, 96.1, False), (120.0, 96.0, True), (120.0, 95.9, False),
])
def test_agreement_at_twenty_percent_each_way(estimate, measured, agrees):
    assert speed.Comparison("tt", "ring.stage_ps", "ring_stage_tt", estimate,
                            measured).agrees is agrees


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def hand_estimates():
    """Estimates of the command on the flat extractions, which add wire."""
    return {"ring.stage_ps": hand_ring(0.0006)[0] * 1000,
            "div2.fmax_mhz": 1000 / max(hand_divider(0.0006, 0.0004, 0.0007))}


def slow_linear(tmp_path):
    return edited(tmp_path, "nom_voltage : 3.3;\n  nom_temperature : 25;",
                  "nom_voltage : 3;\n  nom_temperature : 125;")


def command_report(tmp_path, shares, libraries):
    """The fixture report with each figure at a share of its estimate."""
    report = signed()
    estimate = hand_estimates()
    for (corner, figure), row in ROWS.items():
        spec_of(report)["figures"][f"spec.{row}"]["value"] = \
            shares.get((corner, figure), 1.0) * estimate[figure]
    files = list(libraries.values()) + [ROOT / deck for deck in speed.DECKS]
    report["inputs"] = {speed.input_key(path, ROOT): digest(path) for path in files}
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    return path


def command(capsys, tmp_path, shares=None, *extra, libraries=None):
    libraries = libraries or {"tt": LINEAR, "ss": slow_linear(tmp_path)}
    report = command_report(tmp_path, shares or {}, libraries)
    arguments = ["--root", str(ROOT), "--report", str(report),
                 "--ring-netlist", str(CASE / "ring_flat.spice"),
                 "--div2-netlist", str(CASE / "div2_flat.spice"), "--cell-netlist", str(LEAVES)]
    for corner, path in libraries.items():
        arguments += ["--liberty", corner, str(path)]
    code = speed.main(arguments + list(extra))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def table_rows(out):
    return {(fields[0], fields[1]): fields[2:] for fields in (line.split() for line in
            out.splitlines()) if len(fields) == 6 and fields[0] in speed.CORNERS}


def test_command_prints_estimate_measured_and_ratio(capsys, tmp_path):
    shares = {("tt", "ring.stage_ps"): 1.1, ("ss", "div2.fmax_mhz"): 0.9}
    code, out, _ = command(capsys, tmp_path, shares)
    assert code == 0
    estimate = hand_estimates()
    rows = table_rows(out)
    assert list(rows) == list(ROWS)
    for (corner, figure), (row, found, measured, ratio) in rows.items():
        share = shares.get((corner, figure), 1.0)
        assert row == ROWS[(corner, figure)]
        assert float(found) == pytest.approx(estimate[figure], abs=0.01)
        assert float(measured) == pytest.approx(share * estimate[figure], abs=0.01)
        assert float(ratio) == pytest.approx(share, abs=0.001)
    assert "ring.freq_mhz is 1 / (22 x ring.stage_ps) and is not compared" in out
    assert "speed: PASS 4 of 4 figures within 20 % of the estimate" in out


def test_command_reads_flat_extractions_and_leaves(capsys, tmp_path):
    code, out, _ = command(capsys, tmp_path)
    assert code == 0
    wires = {(fields[0], fields[1]): [float(field) for field in fields[2:]]
             for fields in (line.split() for line in out.splitlines())
             if len(fields) == 5 and fields[0] in (speed.RING, speed.DIVIDER)}
    assert wires[(speed.RING, "n1")] == pytest.approx([1.5, 1.4, 0.1], abs=1e-3)
    assert wires[(speed.RING, "n11")] == pytest.approx([2.0, 0.9, 1.1], abs=1e-3)
    assert wires[(speed.DIVIDER, "D")] == pytest.approx([1.18, 0.78, 0.4], abs=1e-3)
    assert len(wires) == 14


@pytest.mark.parametrize("share", [1.19, 0.81])
@pytest.mark.parametrize("corner, figure", list(ROWS))
def test_figure_just_inside_twenty_percent_passes(capsys, tmp_path, corner, figure, share):
    code, out, _ = command(capsys, tmp_path, {(corner, figure): share})
    assert code == 0
    assert "speed: PASS 4 of 4 figures within 20 % of the estimate" in out


@pytest.mark.parametrize("share", [1.21, 0.79])
@pytest.mark.parametrize("corner, figure", list(ROWS))
def test_figure_just_past_twenty_percent_fails(capsys, tmp_path, corner, figure, share):
    code, out, _ = command(capsys, tmp_path, {(corner, figure): share})
    assert code == 1
    assert f"pecan.speed: {figure} at {corner} is" in out
    assert f"ratio {share:.3f}" in out
    assert "speed: FAIL 3 of 4 figures within 20 % of the estimate" in out


@pytest.mark.parametrize("extra", [("--within", "50"), ("--measured", "tt", "ring.stage_ps", "60"),
                                   ("--corner", "tt")])
def test_command_has_no_option_to_judge_otherwise(capsys, tmp_path, extra):
    with pytest.raises(SystemExit) as stop:
        command(capsys, tmp_path, None, *extra)
    assert stop.value.code == 2


def test_command_needs_every_extraction(capsys):
    for missing in ("--ring-netlist", "--div2-netlist", "--cell-netlist"):
        arguments = {"--ring-netlist": str(CASE / "ring_flat.spice"),
                     "--div2-netlist": str(CASE / "div2_flat.spice"),
                     "--cell-netlist": str(LEAVES)}
        del arguments[missing]
        with pytest.raises(SystemExit) as stop:
            speed.main(["--root", str(ROOT)] + [word for pair in arguments.items()
                                                for word in pair])
        assert stop.value.code == 2
        assert missing in capsys.readouterr().err


@pytest.mark.parametrize("extra, message", [
    (("--ring-netlist", str(CASE / "ring_hierarchical.spice")),
     "an instance of pecan_hv_inv_1"),
    (("--cell-netlist", str(CASE / "absent")), "absent: no such file or folder"),
    (("--source-slew-ps", "0"), "not a positive time"),
    (("--liberty", "ff", str(LINEAR)), "Liberty given for corner ff, which is not compared"),
])
def test_command_refuses_bad_input(capsys, tmp_path, extra, message):
    code, _, err = command(capsys, tmp_path, None, *extra)
    assert code == 1
    assert message in err


def test_command_fails_without_a_report(capsys, tmp_path):
    code = speed.main(["--root", str(ROOT), "--report", str(tmp_path / "report.json"),
                       "--ring-netlist", str(CASE / "ring_flat.spice"),
                       "--div2-netlist", str(CASE / "div2_flat.spice"),
                       "--cell-netlist", str(LEAVES)])
    assert code == 1
    assert "report.json: No such file or directory" in capsys.readouterr().err


def test_command_fails_on_a_failed_bench_item(capsys, tmp_path):
    report = signed(status("div2_fmax_ss", "error"))
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    code = speed.main(["--root", str(ROOT), "--report", str(path),
                       "--ring-netlist", str(CASE / "ring_flat.spice"),
                       "--div2-netlist", str(CASE / "div2_flat.spice"),
                       "--cell-netlist", str(LEAVES)])
    assert code == 1
    assert "row div2_fmax_ss, div2.fmax_mhz at ss, is error" in capsys.readouterr().err


def test_command_fails_on_a_liberty_changed_since_the_run(capsys, tmp_path):
    slow = slow_linear(tmp_path)
    report = command_report(tmp_path, {}, {"tt": LINEAR, "ss": slow})
    slow.write_text(slow.read_text() + "\n")
    code = speed.main(["--root", str(ROOT), "--report", str(report),
                       "--liberty", "tt", str(LINEAR), "--liberty", "ss", str(slow),
                       "--ring-netlist", str(CASE / "ring_flat.spice"),
                       "--div2-netlist", str(CASE / "div2_flat.spice"),
                       "--cell-netlist", str(LEAVES)])
    assert code == 1
    assert f"{slow.resolve()} has changed since the signoff run" in capsys.readouterr().err


def test_command_fails_on_garbled_liberty(capsys, tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text(LINEAR.read_text()[:2000])
    code, _, err = command(capsys, tmp_path, libraries={"tt": path,
                                                         "ss": slow_linear(tmp_path)})
    assert code == 1
    assert "pecan.speed:" in err and "cut.lib" in err
