# ============================================================================
# test_views.py        cell sources and the Verilog models
# ============================================================================

from types import SimpleNamespace

import pytest

from pecan import cell, verilog
from conftest import ROOT


LATCH = '''
import hdl21 as h
from hdl21.prefix import µ

FLIPFLOP = {STATE}

@h.module
class pecan_hv_test_1:
    CLK, D, RESET_B = h.Inputs(3)
    Q               = h.Output()
    VDD, VSS        = h.Ports(2)
    mn = h.Mos(tp=h.MosType.NMOS, family=h.MosFamily.IO, w=1.08 * µ, l=0.45 * µ)(
        d=Q, g=D, s=VSS, b=VSS)
'''


def source(state, function=None):
    ports = [cell.Port(name, "input") for name in ("CLK", "D", "RESET_B")]
    ports += [cell.Port("Q", "output"), cell.Port("VDD", "inout"), cell.Port("VSS", "inout")]
    return SimpleNamespace(name="pecan_hv_test_1", ports=ports, function=function or {},
                           flipflop={"Q": state})


def load(tmp_path, state):
    (tmp_path / "pecan_hv_test_1.py").write_text(LATCH.replace("{STATE}", state))
    return cell.load(tmp_path, "pecan_hv_test_1")


# ----------------------------------------------------------------------------
# Flip-flop sources
# ----------------------------------------------------------------------------

def test_dffr_source_names_its_register():
    loaded = cell.load(ROOT / "cells", "pecan_hv_dffr_1")
    assert loaded.flipflop == {"Q": {"clocked_on": "CLK", "next_state": "D",
                                     "clear": "!RESET_B"}}
    assert loaded.function == {}


def test_flipflop_without_next_state_refused(tmp_path):
    with pytest.raises(cell.CellError, match="needs clocked_on and next_state"):
        load(tmp_path, '{"Q": {"clocked_on": "CLK"}}')


def test_flipflop_with_unknown_key_refused(tmp_path):
    with pytest.raises(cell.CellError, match="needs clocked_on and next_state"):
        load(tmp_path, '{"Q": {"clocked_on": "CLK", "next_state": "D", "preset": "D"}}')


def test_output_with_function_and_register_refused(tmp_path):
    text = LATCH.replace("{STATE}", '{"Q": {"clocked_on": "CLK", "next_state": "D"}}')
    (tmp_path / "pecan_hv_test_1.py").write_text(text + '\nFUNCTION = {"Q": "D"}\n')
    with pytest.raises(cell.CellError, match="FUNCTION and FLIPFLOP cover"):
        cell.load(tmp_path, "pecan_hv_test_1")


def test_flipflop_on_no_output_refused(tmp_path):
    with pytest.raises(cell.CellError, match="outputs are \\['Q'\\]"):
        load(tmp_path, '{"QN": {"clocked_on": "CLK", "next_state": "D"}}')


# ----------------------------------------------------------------------------
# Verilog registers
# ----------------------------------------------------------------------------

def test_inverted_clear_acts_on_falling_edge():
    text = verilog.module(source({"clocked_on": "CLK", "next_state": "D",
                                  "clear": "!RESET_B"}))
    assert "always @(posedge CLK or negedge RESET_B)" in text
    assert "if (~RESET_B) Q <= 1'b0;" in text
    assert "else Q <= D;" in text


def test_plain_clear_acts_on_rising_edge():
    text = verilog.module(source({"clocked_on": "CLK", "next_state": "D", "clear": "RESET_B"}))
    assert "always @(posedge CLK or posedge RESET_B)" in text
    assert "if (RESET_B) Q <= 1'b0;" in text


def test_register_without_clear():
    text = verilog.module(source({"clocked_on": "CLK", "next_state": "!D"}))
    assert "always @(posedge CLK)\n    Q <= ~D;" in text


def test_clock_that_is_no_input_refused():
    with pytest.raises(verilog.VerilogError, match="clocked on CK, which is no input"):
        verilog.module(source({"clocked_on": "CK", "next_state": "D"}))


@pytest.mark.parametrize("clear", ["!!RESET_B", "!(RESET_B & D)", "!RST"])
def test_clear_of_more_than_one_input_refused(clear):
    with pytest.raises(verilog.VerilogError, match="must be one input"):
        verilog.module(source({"clocked_on": "CLK", "next_state": "D", "clear": clear}))


def test_committed_model_holds_the_flipflop():
    text = (ROOT / "verilog" / "pecan_hv.v").read_text()
    assert "module pecan_hv_dffr_1 (CLK, D, RESET_B, Q);" in text
