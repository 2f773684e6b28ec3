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


def test_ring_reads_wire_of_the_stage_nets():
    nets = speed.wire_capacitance(CASE / "ring_hierarchical.spice", speed.RING,
                                  speed.RING_NETS)
    femtofarads = {net: value / FF for net, value in nets.items()}
    assert femtofarads["n1"] == pytest.approx(0.1)
    assert femtofarads["n3"] == pytest.approx(0.5)
    assert femtofarads["n4"] == pytest.approx(0.6)
    assert femtofarads["n5"] == pytest.approx(0.55)
    assert femtofarads["n7"] == pytest.approx(0.7)
    mean = sum(nets.values()) / 11
    assert mean / FF == pytest.approx(7.05 / 11)

    found = speed.ring(linear(), mean)
    assert found.stage == pytest.approx(hand_ring(mean / PF)[0] * NS, rel=1e-6, abs=0)


@pytest.mark.parametrize("name, message", [
    ("ring_flat.spice",        "holds a device at its top level"),
    ("ring_garbled.spice",     "is not a SPICE number"),
    ("ring_missing_net.spice", "has no net n11"),
    ("div2_hierarchical.spice", "no subcircuit pecan_hv_ring11"),
    ("absent.spice",           "No such file"),
])
def test_ring_netlist_that_cannot_be_read_fails(name, message):
    with pytest.raises(SpeedError, match=message):
        speed.wire_capacitance(CASE / name, speed.RING, speed.RING_NETS)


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


def test_divider_reads_wire_of_q_d_and_clk():
    wires = speed.wire_capacitance(CASE / "div2_hierarchical.spice", speed.DIVIDER,
                                   ("Q", "D", "CLK"))
    assert {net: value / FF for net, value in wires.items()} == \
        pytest.approx({"Q": 0.6, "D": 0.4, "CLK": 0.7})
    found = speed.divider(linear(), wires, source=0.08 * NS)
    rising, falling = hand_divider(0.0006, 0.0004, 0.0007, source=0.08)
    assert found.loops["rise"].delay == pytest.approx(rising * NS, rel=1e-6, abs=0)
    assert found.loops["fall"].delay == pytest.approx(falling * NS, rel=1e-6, abs=0)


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


@pytest.mark.parametrize("extra, message", [
    (("--measured", "tt", "ring.stage_ps", "fast"), "not a positive number"),
    (("--measured", "tt", "ring.stage_ps", "nan"), "not a positive number"),
    (("--measured", "tt", "ring.stage_ps", "0"), "not a positive number"),
    (("--measured", "tt", "ring.period", "60"), "is not one of"),
    (("--measured", "ss", "ring.stage_ps", "60"), "which is not run"),
    (("--ring-netlist", str(CASE / "ring_flat.spice")), "holds a device"),
    (("--source-slew-ps", "0"), "not a positive time"),
])
def test_command_refuses_bad_input(capsys, extra, message):
    code, _, err = command(capsys, *extra)
    assert code == 1
    assert message in err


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
