import os
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import cosim_ctrl  # noqa: E402
from netlist_ctrl import NetlistError  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_SPICE = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


@pytest.fixture(scope="module")
def kit():
    if not KIT_SPICE.is_file():
        pytest.fail(f"kit file {KIT_SPICE} is missing, set PDK_ROOT")
    return KIT_SPICE.read_text()


def test_wrapper_ports_in_verilog_order(kit):
    text = cosim_ctrl.wrapper((CASES / "ctrl_small.v").read_text(), kit, "* header")
    assert re.search(r"^\.subckt ctrl_small_cosim clk rst_n d q qb vdd vss$", text, re.M)
    assert re.search(r"^ain \[clk rst_n d\] \[clk_d rst_n_d d_d\] ctrl_small_in$", text, re.M)
    assert re.search(r"^alogic \[clk_d rst_n_d d_d\] \[q_q qb_q\] ctrl_small_logic$", text, re.M)
    # every output is inverted twice: once in the event domain, once by its kit inverter
    assert re.search(r"^ainv_q q_q q_qb ctrl_small_invert$", text, re.M)
    assert re.search(r"^aout \[q_qb qb_qb\] \[q_level qb_level\] ctrl_small_out$", text, re.M)
    assert re.search(r"^xout_qb qb_level vss vss vdd vdd qb sky130_fd_sc_hd__inv_2$", text, re.M)
    assert ".subckt sky130_fd_sc_hd__inv_2 " in text
    # the d_cosim model is the testbench's, so that it can name the image's path
    assert "d_cosim" not in text


def test_bus_port_fails(kit):
    verilog = "module bus(a, y);\n  input [1:0] a;\n  output y;\nendmodule\n"
    with pytest.raises(NetlistError, match="bus"):
        cosim_ctrl.wrapper(verilog, kit, "* header")


def test_missing_kit_cell_fails():
    with pytest.raises(NetlistError, match="inv_2"):
        cosim_ctrl.wrapper((CASES / "ctrl_small.v").read_text(), ".subckt other a y\n.ends\n", "* header")


def test_image_builds_and_missing_netlist_fails(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    image = tmp_path / "small.vvp"
    cosim_ctrl.compile_image(CASES / "ctrl_small.v", image, PDK_ROOT)
    assert image.is_file() and image.stat().st_size > 0
    with pytest.raises(NetlistError):
        cosim_ctrl.compile_image(tmp_path / "none.v", tmp_path / "x.vvp", PDK_ROOT)
