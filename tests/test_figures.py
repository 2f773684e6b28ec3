# ============================================================================
# test_figures.py        Liberty and Verilog figures against second simulations
# ============================================================================

import re
import subprocess

import pytest

from pecan import characterise, liberty_reader, ngspice
from conftest import ROOT, pdk_root

EXTRACTED = ROOT / "build" / "extracted"
TYPICAL   = ROOT / "lib" / "pecan_hv_tt_3p30V_25C.lib"
VERILOG   = ROOT / "verilog" / "pecan_hv.v"


def corner():
    return ngspice.corners(ROOT / "signoff" / "pecan.limits.toml")["tt"]


def batch(tmp_path, lines):
    """Plain batch run of a deck; returns the printed name = value pairs."""
    (tmp_path / ".spiceinit").write_text(ngspice.spiceinit(pdk_root()))
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert not re.search(r"(?i)error|too small", run.stdout + run.stderr), run.stdout
    return {name.lower(): float(value) for name, value in
            re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", run.stdout, re.M)}


def netlist(name):
    path = EXTRACTED / f"{name}.spice"
    assert path.exists(), f"{path} missing: run make extract first"
    return path


def leakage(cell_name, when):
    cell = liberty_reader.read(TYPICAL).one("cell", cell_name)
    found = [group for group in cell.find("leakage_power") if group.attributes["when"] == when]
    assert len(found) == 1
    return float(found[0].attributes["value"])


# ----------------------------------------------------------------------------
# Verilog path delay
# ----------------------------------------------------------------------------

def test_inverter_specify_delays_match_a_second_simulation(tmp_path):
    """The header and the model say path delays sit at 0.1 ns input
    transition and 6 fF."""
    text = VERILOG.read_text()
    assert "input transition 0.1 ns of pecan_hv_tt_3p30V_25C" in text
    path = re.search(r"module pecan_hv_inv_1 .*?// Path delays into 0.006 pF\n"
                     r"\s*\(A -=> Y\) = \(([\d.]+), ([\d.]+)\);", text, re.S)
    rise, fall = float(path.group(1)) * 1e-9, float(path.group(2)) * 1e-9

    # 20 % to 80 % in 0.1 ns is a full ramp of 0.1 / 0.6 ns
    full = 0.1e-9 / 0.6
    values = batch(tmp_path, [
        "* inverter path delay, second simulation",
        *corner().model_lines(pdk_root()),
        f".include {netlist('pecan_hv_inv_1')}",
        "xdut a y vdd 0 pecan_hv_inv_1",
        "vdd vdd 0 3.3",
        f"va a 0 pwl(0 0 1n 0 {1e-9 + full:.6g} 3.3 4n 3.3 {4e-9 + full:.6g} 0)",
        "cload y 0 6f",
        ".tran 1p 8n 0 2p",
        ".meas tran fall trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1",
        ".meas tran rise trig v(a) val=1.65 fall=1 targ v(y) val=1.65 rise=1",
        ".end",
    ])
    assert values["rise"] == pytest.approx(rise, rel=0.03)
    assert values["fall"] == pytest.approx(fall, rel=0.03)


# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

def test_nand_leakage_state_matches_a_settled_transient(tmp_path):
    """Liberty's figure is an operating point; this settles a transient for 10 ms."""
    values = batch(tmp_path, [
        "* nand2 leakage, second simulation",
        *corner().model_lines(pdk_root()),
        f".include {netlist('pecan_hv_nand2_1')}",
        "xdut a b y vdd 0 pecan_hv_nand2_1",
        "vdd vdd 0 3.3",
        "va a 0 0",
        "vb b 0 pwl(0 3.3 1n 3.3)",
        ".tran 1u 10m 0 1m",
        ".meas tran supply find i(vdd) at=10m",
        ".end",
    ])
    assert -3.3 * values["supply"] * 1e12 == pytest.approx(
        leakage("pecan_hv_nand2_1", "!A&B&Y"), rel=0.02)


@pytest.mark.parametrize("name, output, node, level", [
    ("pecan_hv_tiehi", "l_hi", "low",  0.0),
    ("pecan_hv_tielo", "l_lo", "high", 3.3),
])
def test_tie_leakage_matches_a_settled_power_up(tmp_path, name, output, node, level):
    """Liberty's figure is an operating point, and this ramps VDD up and waits 1 s.

    Trapezoidal integration leaves a standing supply current of some pA after
    the ramp, so this deck integrates by Gear's method.
    """
    values = batch(tmp_path, [
        f"* {name} leakage, second simulation",
        *corner().model_lines(pdk_root()),
        f".include {netlist(name)}",
        f"xdut {output} vdd 0 {name}",
        "vdd vdd 0 pwl(0 0 1u 0 2u 3.3)",
        f"cload {output} 0 1f",
        ".option method=gear",
        ".tran 1u 1 0 1m",
        ".meas tran supply find i(vdd) at=1",
        f".meas tran held find v(xdut.{node}) at=1",
        ".end",
    ])

    # The diode-connected device brings its node to the rail only after some 100 ms.
    assert values["held"] == pytest.approx(level, abs=1e-3)
    power = characterise.leakage_power(values["supply"], corner(), name) * 1e12
    cell = liberty_reader.read(TYPICAL).one("cell", name)
    assert float(cell.one("leakage_power").attributes["value"]) == pytest.approx(power,
                                                                                 rel=0.05)


REGISTER_NETS = ("a", "b", "c1", "c2", "ck", "ckb", "d1", "d2", "e", "f", "k",
                 "m1", "m2", "s1", "s2")


def test_register_leakage_state_matches_an_operating_point(tmp_path):
    """Liberty's figure settles a transient; this solves DC from the stored state."""
    header = [*corner().model_lines(pdk_root()),
              f".include {netlist('pecan_hv_dffr_1')}",
              "xdut clk d rb q vdd 0 pecan_hv_dffr_1",
              "vdd vdd 0 3.3"]

    # Stored one, clock low, data high
    stored = batch(tmp_path, [
        "* register state",
        *header,
        "vrb rb 0 pwl(0 0 0.5n 0 0.6n 3.3)",
        "vd d 0 pwl(0 0 1n 0 1.1n 3.3)",
        "vclk clk 0 pwl(0 0 2n 0 2.1n 3.3 3n 3.3 3.1n 0)",
        ".tran 10p 6n",
        *[f".meas tran {net} find v(xdut.{net}) at=6n" for net in REGISTER_NETS],
        ".meas tran q find v(q) at=6n",
        ".end",
    ])
    assert stored["q"] > 3.0

    state = batch(tmp_path, [
        "* register leakage, operating point",
        *header,
        "vrb rb 0 3.3",
        "vd d 0 3.3",
        "vclk clk 0 0",
        *[f".nodeset v(xdut.{net})={stored[net]:.4f}" for net in REGISTER_NETS],
        ".nodeset v(q)=3.3",
        ".op",
        ".control",
        "run",
        "let supply = i(vdd)",
        "let output = v(q)",
        "print supply output",
        ".endc",
        ".end",
    ])
    assert state["output"] > 3.0
    assert -3.3 * state["supply"] * 1e12 == pytest.approx(
        leakage("pecan_hv_dffr_1", "!CLK&D&RESET_B&Q"), rel=0.05)


# ----------------------------------------------------------------------------
# Internal energy by edge
# ----------------------------------------------------------------------------

def energy_entry(cell_name, pin, related, table, position, when=None):
    cell = liberty_reader.read(TYPICAL).one("cell", cell_name)
    found = [group for group in cell.one("pin", pin).find("internal_power")
             if group.attributes.get("related_pin") == related
             and group.attributes.get("when") == when]
    assert len(found) == 1
    _, _, values = liberty_reader.table(found[0].one(table))
    return values[position[0]][position[1]] if position[1] is not None \
        else values[position[0]]


def test_inverter_rise_energy_matches_a_second_simulation(tmp_path):
    """signoff judges rise plus fall, so a swap of the two would pass it."""
    full = 0.1e-9 / 0.6
    start, end = 3e-9 - full / 2, 6e-9
    values = batch(tmp_path, [
        "* inverter rise energy, second simulation",
        *corner().model_lines(pdk_root()),
        f".include {netlist('pecan_hv_inv_1')}",
        "xdut a y vdd 0 pecan_hv_inv_1",
        "vdd vdd 0 3.3",
        f"va a 0 pwl(0 3.3 {start:.6g} 3.3 {start + full:.6g} 0)",
        "cload y 0 6f",
        ".tran 1p 6n 0 10p",
        f".meas tran charge integ i(vdd) from={start:.6g} to={end:.6g}",
        f".meas tran static find i(vdd) at={end:.6g}",
        ".end",
    ])
    supplied = -3.3 * values["charge"] + 3.3 * values["static"] * (end - start)
    internal = (supplied - 6e-15 * 3.3 ** 2) * 1e12
    assert internal == pytest.approx(
        energy_entry("pecan_hv_inv_1", "Y", "A", "rise_power", (1, 1)), rel=0.05)


def test_reset_release_energy_matches_a_second_simulation(tmp_path):
    """Each state of CLK and D against its own group.

    The run goes on 1 ns past the window, since ngspice's supply current at a
    run's last point can be off by some 100 nA in the state with D high.
    """
    full = 0.1e-9 / 0.6
    release, end = 7e-9, 10e-9
    for clock, data in ((0, 0), (0, 1), (1, 0), (1, 1)):
        clock_wave = "0 0 1.5n 0 1.6n 3.3" + (" 2.5n 3.3 2.6n 0" if not clock else "")
        data_wave = "0 0 1n 0 1.1n 3.3" + (" 3n 3.3 3.1n 0" if not data else "")
        values = batch(tmp_path, [
            "* reset release energy, second simulation",
            *corner().model_lines(pdk_root()),
            f".include {netlist('pecan_hv_dffr_1')}",
            "xdut clk d rb q vdd 0 pecan_hv_dffr_1",
            "vdd vdd 0 3.3",
            f"vclk clk 0 pwl({clock_wave})",
            f"vd d 0 pwl({data_wave})",
            f"vrb rb 0 pwl(0 0 0.45n 0 0.55n 3.3 4n 3.3 4.1n 0 "
            f"{release - full / 2:.6g} 0 {release + full / 2:.6g} 3.3)",
            "cload q 0 2f",
            ".tran 1p 11n 0 10p",
            f".meas tran charge integ i(vdd) from={release - full / 2:.6g} to={end:.6g}",
            f".meas tran static find i(vdd) at={end:.6g}",
            f".meas tran output find v(q) at={end:.6g}",
            ".end",
        ])
        assert values["output"] < 0.1
        supplied = -3.3 * values["charge"] + 3.3 * values["static"] * (end - release + full / 2)
        when = f"{'' if clock else '!'}CLK&{'' if data else '!'}D&!Q"
        assert supplied * 1e12 == pytest.approx(energy_entry(
            "pecan_hv_dffr_1", "RESET_B", None, "rise_power", (1, None), when), rel=0.05)
