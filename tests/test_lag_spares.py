# ============================================================================
# test_lag_spares.py        spare cells in the synthesised lag_top
# ============================================================================

import fnmatch
import re
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "blocks" / "lag"))
import spares  # noqa: E402

CASE = CASES / "lag" / "lag_top_spares.v"
LIBERTY = "lib/pecan_hv_tt_3p30V_25C.lib"
FILES = [LIBERTY, "blocks/lag/lag.v", "blocks/lag/lag_top.v", "blocks/lag/synth.ys"]
REGISTERS = 2 + 4 + 2 + 1 + 9 * 8
SYNCHRONISER = ["core.rst_meta_n", "core.rst_sync_n"]


class MissingCell(Exception):
    pass


def found(text):
    return spares.problems(*spares.read(text, source=CASE.name))


def instance_block(text, instance):
    match = re.search(rf"\n  \S+ {instance} \(.*?\n  \);\n", text, re.DOTALL)
    assert match, instance
    return match


# ----------------------------------------------------------------------------
# Crafted netlists
# ----------------------------------------------------------------------------

def test_crafted_netlist_passes():
    text = CASE.read_text()
    assert found(text) == []
    instances, _ = spares.read(text)
    assert spares.cell_counts(instances)["pecan_hv_dffr_1"] == 3


@pytest.mark.parametrize("instance", [spare[0] for spare in spares.SPARES]
                         + [tie[0] for tie in spares.INPUT_TIES])
def test_missing_spare_fails(instance, capsys, tmp_path):
    text = CASE.read_text()
    block = instance_block(text, instance)
    path = tmp_path / "lag_top.v"
    path.write_text(text[:block.start()] + "\n" + text[block.end():])
    assert spares.main([str(path)]) == 1
    assert f"lag spares: FAIL {instance} (" in capsys.readouterr().out


def test_wrong_cell_fails():
    text = CASE.read_text().replace("pecan_hv_buf_1 spare_buf_1", "pecan_hv_inv_1 spare_buf_1")
    assert found(text) == ["spare_buf_1 is a pecan_hv_inv_1, not pecan_hv_buf_1"]


def test_open_output_fails():
    text = CASE.read_text().replace(".Y(spare_inv_1_y)", ".Y(_0003_)")
    assert found(text) == ["spare_inv_1.Y drives _0003_, not spare_inv_1_y"]


def test_untied_input_fails():
    text = CASE.read_text().replace(".B(spare_gate_low),\n    .X(spare_xor2_1_x)",
                                    ".B(clk),\n    .X(spare_xor2_1_x)")
    assert found(text) == ["spare_xor2_1.B is not held by spare_gate_tielo"]


def test_input_on_the_other_tie_fails():
    text = CASE.read_text().replace(".A(spare_low),\n    .X(spare_buf_8_x)",
                                    ".A(spare_gate_low),\n    .X(spare_buf_8_x)")
    assert found(text) == ["spare_buf_8.A is not held by spare_input_tielo"]


def test_spare_register_is_no_spare():
    assert "pecan_hv_dffr_1" not in {spare[1] for spare in spares.SPARES}


def test_escaped_names_read():
    instances, outputs = spares.read(CASE.read_text())
    assert instances["core.rst_sync_n$_DFF_PN0_"].pins["Q"] == "core.rst_sync_n"
    assert instances["core.count_pp[0]$_DFFE_PN0P_"].pins["Q"] == "count_pp[0]"
    assert "count_pp[7]" in outputs and "spare_tielo_l_lo" in outputs


@pytest.mark.parametrize("text, message", [
    ("module other(a);\n  input a;\nendmodule\n", "no module lag_top"),
    ("module lag_top(a);\n  input a;\n  pecan_hv_inv_1 u1 (.A(a), .Y;\nendmodule\n",
     "does not parse"),
    ("module lag_top(a);\n  input a;\n  pecan_hv_inv_1 u1 (.A(a);\nendmodule\n",
     "not closed"),
    ("module lag_top(a);\n  pecan_hv_inv_1 u1 (.A(a));\n  pecan_hv_inv_1 u1 (.A(a));\n"
     "endmodule\n", "appears twice"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(spares.SpareError, match=message):
        spares.read(text)


def test_missing_netlist_fails(tmp_path, capsys):
    assert spares.main([str(tmp_path / "lag_top.v")]) == 1
    assert "netlist missing" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Synthesised netlist
# ----------------------------------------------------------------------------

def liberty_cells(path):
    return set(re.findall(r"^\s*cell\s*\(\s*(\w+)\s*\)", path.read_text(), re.MULTILINE))


def test_synthesised_netlist_holds_spares(tmp_path):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not installed")
    for name in FILES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    (tmp_path / "build" / "lag").mkdir(parents=True)

    result = subprocess.run(["yosys", "-q", "-s", "blocks/lag/synth.ys"], cwd=tmp_path,
                            capture_output=True, text=True)
    if result.returncode != 0:
        absent = sorted({spare[1] for spare in spares.SPARES}
                        - liberty_cells(tmp_path / LIBERTY))
        detail = (result.stderr.strip() or result.stdout.strip()).splitlines()[-1:]
        if absent:
            raise MissingCell(f"{', '.join(absent)} not in {LIBERTY}: {detail}")
        pytest.fail(f"yosys failed: {detail}")

    text = (tmp_path / "build" / "lag" / "lag_top.v").read_text()
    instances, outputs = spares.read(text)
    assert spares.problems(instances, outputs) == []

    # Every register a pecan_hv_dffr_1, and no spare register
    counts = spares.cell_counts(instances)
    assert counts["pecan_hv_dffr_1"] == REGISTERS
    assert all(cell.startswith("pecan_hv_") for cell in counts)

    # Synchroniser registers as lag.sdc names them, one register a pattern
    sdc = (ROOT / "blocks" / "lag" / "lag.sdc").read_text()
    for register in SYNCHRONISER:
        pattern = f"*{register.split('.')[-1]}*"
        assert f"{pattern}/RESET_B" in sdc
        matched = [name for name in instances
                   if fnmatch.fnmatchcase(name, pattern) and instances[name].pins.get("RESET_B")]
        assert len(matched) == 1
        named = [name for name in instances if name.startswith(register)]
        assert len(named) == 1 and instances[named[0]].cell == "pecan_hv_dffr_1"
        assert instances[named[0]].pins["RESET_B"] == "rst_n"
