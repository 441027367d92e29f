# Control logic netlist writer tests

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import ctrl_netlist  # noqa: E402

SCRIPT = ROOT / "tools" / "ctrl_netlist.py"


def design_ports(q_bits):
    """Ports shared by both test designs; copy carries the same net as y."""
    return {
        "a": {"direction": "input", "bits": [2]},
        "b": {"direction": "input", "bits": [3]},
        "clk": {"direction": "input", "bits": [4]},
        "rst_n": {"direction": "input", "bits": [5]},
        "y": {"direction": "output", "bits": [6]},
        "q": {"direction": "output", "bits": q_bits},
        "copy": {"direction": "output", "bits": [6]},
    }


def generic_design():
    """y = ~(a & b), q0 = y ^ a registered without reset, q1 = y with reset, copy = y."""
    return {"modules": {"top": {
        "ports": design_ports([7, 8]),
        "cells": {
            "g1": {"type": "$_AND_", "connections": {"A": [2], "B": [3], "Y": [10]}},
            "g2": {"type": "$_NOT_", "connections": {"A": [10], "Y": [6]}},
            "g3": {"type": "$_XOR_", "connections": {"A": [6], "B": [2], "Y": [11]}},
            "g4": {"type": "$_DFF_P_", "connections": {"C": [4], "D": [11], "Q": [7]}},
            "g5": {"type": "$_DFF_PN0_", "connections": {"C": [4], "D": [6], "R": [5], "Q": [8]}},
        },
    }}}


def kit_design():
    """The same logic on kit cells: y = nand(a, b), q0 registered with reset, copy = y."""
    return {"modules": {"top": {
        "ports": design_ports([7]),
        "cells": {
            "c1": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "B": [3], "Y": [6]}},
            "c2": {"type": "sg13g2_dfrbpq_1",
                   "connections": {"CLK": [4], "D": [6], "RESET_B": [5], "Q": [7]}},
        },
    }}}


KIT_PORTS = {"sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"],
             "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"],
             "sg13g2_buf_1": ["X", "A", "VDD", "VSS"]}


def module(design):
    return design["modules"]["top"]


def xspice(design, buffers=None):
    return ctrl_netlist.xspice_netlist(module(design), "top", buffers or {}, 100, 250, 100)


def test_xspice_gates_flip_flops_and_alias():
    lines = xspice(generic_design(), {"copy": "sg13g2_buf_4"})
    text = "\n".join(lines)

    # Check the port order and the input bridge
    assert lines[0] == ".subckt top a b clk rst_n y q0 q1 copy vdd vss"
    assert lines[1] == "ain [a b clk rst_n] [d_a d_b d_clk d_rst_n] ctrl_in"

    # Check each gate kind, and the shorter input delayed to the gate's depth
    assert "a0 [d_a d_b] d10 ctrl_and" in lines
    assert "a1 d10 d_y ctrl_inverter" in lines
    assert "apad_d_a_2 d_a d_a_delay2 ctrl_delay2" in lines
    assert "a2 [d_y d_a_delay2] d11 ctrl_xor" in lines

    # Check a flip-flop without reset and one with an active-low reset
    assert "a3 d11 d_clk NULL NULL d_q0 NULL ctrl_dff" in lines
    assert "ainv_d_rst_n d_rst_n d_rst_n_inverted ctrl_inverter" in lines
    assert "a4 d_y d_clk NULL d_rst_n_inverted d_q1 NULL ctrl_dff" in lines

    # Check that outputs are aligned to the deepest one and bridged once per net
    assert ("aout [d_y d_q0_delay2 d_q1_delay2] [y_bridge q0_bridge q1_bridge] ctrl_out"
            in lines)

    # Check a kit-cell buffer on every output port, the alias included
    assert "xbuffer_y y y_bridge vdd vss sg13g2_buf_1" in lines
    assert "xbuffer_q0 q0 q0_bridge vdd vss sg13g2_buf_1" in lines
    assert "xbuffer_q1 q1 q1_bridge vdd vss sg13g2_buf_1" in lines
    assert "xbuffer_copy copy y_bridge vdd vss sg13g2_buf_4" in lines
    assert text.count("xbuffer_") == 4

    # Check the input band about vdd/2
    assert ".model ctrl_in adc_bridge in_low={0.35*vdd} in_high={0.65*vdd}" in lines

    # Check the delays near the kit cells' own, as transport delays
    assert ".model ctrl_and d_and rise_delay=100p fall_delay=100p inertial_delay=false" in lines
    assert ".model ctrl_dff d_dff clk_delay=250p set_delay=250p reset_delay=250p" in lines
    assert (".model ctrl_delay2 d_buffer rise_delay=200p fall_delay=200p inertial_delay=false"
            in lines)
    assert "inertial_delay=true" not in text
    assert "t_rise=100p t_fall=100p" in text
    assert lines[-1] == ".ends top"


def test_xspice_set_and_negative_clock():
    design = generic_design()
    cells = module(design)["cells"]
    cells["g4"] = {"type": "$_DFF_NP1_", "connections": {"C": [4], "D": [11], "R": [5], "Q": [7]}}
    lines = xspice(design)
    assert "ainv_d_clk d_clk d_clk_inverted ctrl_inverter" in lines
    assert "a3 d11 d_clk_inverted d_rst_n NULL d_q0 NULL ctrl_dff" in lines


def test_kit_cells_and_buffers():
    lines = ctrl_netlist.kit_netlist(module(kit_design()), "top", KIT_PORTS, {"q": "sg13g2_buf_2"})
    assert lines == [
        ".subckt top a b clk rst_n y q copy vdd vss",
        "x0 y_int a b vdd vss sg13g2_nand2_1",
        "x1 q_int clk y_int rst_n vdd vss sg13g2_dfrbpq_1",
        "xbuffer_y y y_int vdd vss sg13g2_buf_1",
        "xbuffer_q q q_int vdd vss sg13g2_buf_2",
        "xbuffer_copy copy y_int vdd vss sg13g2_buf_1",
        ".ends top",
    ]


def test_kit_ports_read_from_library(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text("* cells\n.SUBCKT sg13g2_inv_1 Y A VDD VSS\nM1 Y A VSS VSS n\n.ENDS\n")
    assert ctrl_netlist.kit_ports(library) == {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]}


@pytest.mark.parametrize("kind", ["$_MUX_", "$_DFFSR_PNN_", "$_DLATCH_P_", "$_ANDNOT_"])
def test_unsupported_cell_fails(kind):
    design = generic_design()
    module(design)["cells"]["g1"]["type"] = kind
    with pytest.raises(ValueError, match="no XSPICE gate"):
        xspice(design)


def test_cell_missing_from_kit_fails():
    design = kit_design()
    module(design)["cells"]["c1"]["type"] = "sg13g2_nand2_8"
    with pytest.raises(ValueError, match="does not have"):
        ctrl_netlist.kit_netlist(module(design), "top", KIT_PORTS, {})


def test_unconnected_pin_fails():
    design = generic_design()
    del module(design)["cells"]["g5"]["connections"]["R"]
    with pytest.raises(ValueError, match="unconnected"):
        xspice(design)


def test_constant_output_fails():
    design = generic_design()
    module(design)["ports"]["y"]["bits"] = ["0"]
    with pytest.raises(ValueError, match="tied"):
        xspice(design)


def test_combinational_loop_fails():
    design = generic_design()
    module(design)["cells"]["g1"]["connections"]["B"] = [6]
    with pytest.raises(ValueError, match="loop"):
        xspice(design)


def run_script(tmp_path, text, kind="xspice"):
    source = tmp_path / "design.json"
    source.write_text(text)
    output = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), kind, str(source), str(output),
                             "--top", "top"], capture_output=True, text=True)
    return result, output


def test_script_writes_netlist(tmp_path):
    result, output = run_script(tmp_path, json.dumps(generic_design()))
    assert result.returncode == 0, result.stderr
    assert "5 cells and 4 output buffers" in result.stdout
    assert output.read_text().startswith("* top xspice netlist")


@pytest.mark.parametrize("text", ['{"modules": {"top": {"ports"', '{"modules": {}}', "[]",
                                  '{"modules": {"top": {"ports": {}}}}'])
def test_script_fails_on_garbled_input(tmp_path, text):
    result, output = run_script(tmp_path, text)
    assert result.returncode != 0
    assert "ctrl_netlist:" in result.stderr
    assert not output.exists()


def test_script_kit_form_needs_library(tmp_path):
    result, output = run_script(tmp_path, json.dumps(kit_design()), kind="kit")
    assert result.returncode != 0
    assert "--kit-spice" in result.stderr
    assert not output.exists()
