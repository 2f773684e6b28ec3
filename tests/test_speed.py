# ============================================================================
# test_speed.py        Liberty speed estimates and the ring deck
# ============================================================================

import re
import subprocess

import pytest

from pecan import ngspice, speed
from pecan.speed import SpeedError
from conftest import CASES, ROOT

CASE   = CASES / "speed"
LEAVES = CASE / "leaves"
LINEAR = CASE / "linear.lib"
DECK   = ROOT / "benches" / "ring.sp"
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
# Command
# ----------------------------------------------------------------------------

def command(capsys, *extra):
    code = speed.main(["--root", str(ROOT), "--corner", "tt", "--liberty", "tt", str(LINEAR),
                       *extra])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_command_prints_estimate_measured_and_ratio(capsys):
    code, out, _ = command(capsys, "--measured", "tt", "ring.stage_ps", "60",
                           "--measured", "tt", "div2.fmax_mhz", "2000")
    assert code == 0
    rows = {fields[1]: fields[2:] for fields in (line.split() for line in out.splitlines())
            if len(fields) == 5 and fields[0] == "tt"}
    stage = hand_ring()[0] * 1000
    fmax = 1000 / hand_divider()[1]
    assert float(rows["ring.stage_ps"][0]) == pytest.approx(stage, abs=0.01)
    assert float(rows["ring.stage_ps"][2]) == pytest.approx(60 / stage, abs=0.001)
    assert float(rows["div2.fmax_mhz"][2]) == pytest.approx(2000 / fmax, abs=0.001)
    assert rows["ring.freq_mhz"][1:] == ["-", "-"]
    assert "wire capacitance taken as zero" in out


def test_command_reads_flat_extractions_and_leaves(capsys):
    code, out, _ = command(capsys, "--ring-netlist", str(CASE / "ring_flat.spice"),
                           "--div2-netlist", str(CASE / "div2_flat.spice"),
                           "--cell-netlist", str(LEAVES))
    assert code == 0
    lines = out.splitlines()
    wires = {(fields[0], fields[1]): [float(field) for field in fields[2:]]
             for fields in (line.split() for line in lines)
             if len(fields) == 5 and fields[0] in (speed.RING, speed.DIVIDER)}
    assert wires[(speed.RING, "n1")] == pytest.approx([1.5, 1.4, 0.1], abs=1e-3)
    assert wires[(speed.RING, "n11")] == pytest.approx([2.0, 0.9, 1.1], abs=1e-3)
    assert wires[(speed.DIVIDER, "D")] == pytest.approx([1.18, 0.78, 0.4], abs=1e-3)
    assert len(wires) == 14

    rows = {fields[1]: fields[2:] for fields in (line.split() for line in lines)
            if len(fields) == 5 and fields[0] == "tt"}
    stage = hand_ring(0.0006)[0] * 1000
    fmax = 1000 / max(hand_divider(0.0006, 0.0004, 0.0007))
    assert float(rows["ring.stage_ps"][0]) == pytest.approx(stage, abs=0.01)
    assert float(rows["div2.fmax_mhz"][0]) == pytest.approx(fmax, abs=0.01)
    assert "taken as zero" not in out


@pytest.mark.parametrize("extra, message", [
    (("--measured", "tt", "ring.stage_ps", "fast"), "not a positive number"),
    (("--measured", "tt", "ring.stage_ps", "nan"), "not a positive number"),
    (("--measured", "tt", "ring.stage_ps", "0"), "not a positive number"),
    (("--measured", "tt", "ring.period", "60"), "is not one of"),
    (("--measured", "ss", "ring.stage_ps", "60"), "which is not run"),
    (("--ring-netlist", str(CASE / "ring_flat.spice")), "given with --cell-netlist"),
    (("--div2-netlist", str(CASE / "div2_flat.spice")), "given with --cell-netlist"),
    (("--ring-netlist", str(CASE / "ring_hierarchical.spice"), "--cell-netlist", str(LEAVES)),
     "an instance of pecan_hv_inv_1"),
    (("--ring-netlist", str(CASE / "ring_flat.spice"), "--cell-netlist", str(CASE)),
     "no extraction of pecan_hv_inv_1"),
    (("--source-slew-ps", "0"), "not a positive time"),
])
def test_command_refuses_bad_input(capsys, extra, message):
    code, _, err = command(capsys, *extra)
    assert code == 1
    assert message in err


PRINTED = CASE / "printed"


def measured_at(capsys, stage, freq, fmax):
    """The command with every tt figure given, at a share of its estimate."""
    estimate_stage = hand_ring()[0] * 1000
    estimate_fmax = 1000 / hand_divider()[1]
    estimate_freq = 1e6 / (2 * speed.STAGES * estimate_stage)
    return command(capsys, "--within", "20",
                   "--measured", "tt", "ring.stage_ps", f"{stage * estimate_stage:.6f}",
                   "--measured", "tt", "ring.freq_mhz", f"{freq * estimate_freq:.6f}",
                   "--measured", "tt", "div2.fmax_mhz", f"{fmax * estimate_fmax:.6f}")


def test_printed_figures_are_read_by_bench():
    found = speed.printed_figures([("tt", "ring", PRINTED / "ring_tt.txt"),
                                   ("tt", "div2", PRINTED / "div2_tt.txt")], ["tt"])
    assert found == [("tt", "ring.stage_ps", "54.755"), ("tt", "ring.freq_mhz", "830.14"),
                     ("tt", "div2.fmax_mhz", "1695")]


@pytest.mark.parametrize("bench, name, message", [
    ("ring", "ring_no_stage.txt", "no ring.stage_ps"),
    ("div2", "div2_garbled.txt",  "is no 'name = value' line"),
    ("div2", "absent.txt",        "No such file"),
    ("lag",  "div2_tt.txt",       "bench lag has no figure here"),
])
def test_printed_figures_that_cannot_be_read_fail(bench, name, message):
    with pytest.raises(SpeedError, match=message):
        speed.printed_figures([("tt", bench, PRINTED / name)], ["tt"])


@pytest.mark.parametrize("stage, freq, fmax", [
    (1.19, 1.0, 1.0), (0.81, 1.0, 1.0), (1.0, 1.0, 1.19), (1.0, 1.0, 0.81), (1.0, 1.19, 1.0),
])
def test_agreement_just_inside_twenty_percent_passes(capsys, stage, freq, fmax):
    code, out, _ = measured_at(capsys, stage, freq, fmax)
    assert code == 0
    assert "speed: PASS 3 of 3 measured figures within 20 %" in out


@pytest.mark.parametrize("stage, freq, fmax, figure", [
    (1.21, 1.0, 1.0, "ring.stage_ps"), (0.79, 1.0, 1.0, "ring.stage_ps"),
    (1.0, 1.0, 1.21, "div2.fmax_mhz"), (1.0, 1.0, 0.79, "div2.fmax_mhz"),
    (1.0, 0.79, 1.0, "ring.freq_mhz"),
])
def test_agreement_just_past_twenty_percent_fails(capsys, stage, freq, fmax, figure):
    code, out, _ = measured_at(capsys, stage, freq, fmax)
    assert code == 1
    assert f"pecan.speed: {figure} at tt" in out
    assert "speed: FAIL 2 of 3 measured figures within 20 %" in out


def test_agreement_needs_every_figure_measured(capsys):
    code, _, err = command(capsys, "--within", "20", "--measured", "tt", "ring.stage_ps", "50")
    assert code == 1
    assert "ring.freq_mhz at tt, div2.fmax_mhz at tt is not" in err


def test_agreement_share_must_be_positive(capsys):
    code, _, err = command(capsys, "--within", "0")
    assert code == 1
    assert "not a positive share" in err


def test_command_fails_on_garbled_liberty(capsys, tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text(LINEAR.read_text()[:2000])
    code = speed.main(["--root", str(ROOT), "--corner", "tt", "--liberty", "tt", str(path)])
    assert code == 1
    assert "pecan.speed:" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Ring deck on ideal stand-ins
# ----------------------------------------------------------------------------

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?\d\S*)")


def run_deck(tmp_path, netlist, period=1.2e-9):
    """Figures that the deck prints, on a stand-in ring without models."""
    lines = DECK.read_text().splitlines()
    text = [lines[0], f".param vdd=3.3 period={period:.6g}", f".include {netlist}"] + lines[1:]
    (tmp_path / "deck.sp").write_text("\n".join(text) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def deck_reach():
    """Longest period whose last measured rise still falls inside the run."""
    text = DECK.read_text()
    stop = speed.spice_value(re.search(r"^\.tran\s+\S+\s+(\S+)", text, re.M).group(1), "deck")
    last = max(int(rise) for rise in re.findall(r"rise=(\d+)", text))

    # The stand-in's first rise crosses the middle 0.3 ns and 5 ps after the start
    return (stop - 0.305e-9) / (last - 1)


def test_deck_period_and_stage_on_an_ideal_pulse(tmp_path):
    found = run_deck(tmp_path, CASE / "pulse.spice", 1.2e-9)
    assert found["freq_mhz"] == pytest.approx(1000 / 1.2, rel=1e-4)
    assert found["stage_ps"] == pytest.approx(1200 / 22, rel=1e-4)


def test_deck_reach_just_inside_and_past(tmp_path):
    reach = deck_reach()
    inside = run_deck(tmp_path, CASE / "pulse.spice", 0.99 * reach)
    assert inside["stage_ps"] == pytest.approx(0.99 * reach / 22 / 1e-12, rel=1e-4)
    past = run_deck(tmp_path, CASE / "pulse.spice", 1.01 * reach)
    assert "freq_mhz" not in past and "stage_ps" not in past


def test_deck_prints_no_figure_for_a_stuck_ring(tmp_path):
    found = run_deck(tmp_path, CASE / "stuck.spice")
    assert "freq_mhz" not in found and "stage_ps" not in found
