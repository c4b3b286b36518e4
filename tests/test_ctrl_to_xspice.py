import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "ctrl_to_xspice.py"
TOP = ROOT / "scripts" / "ldo_variants.py"


def run(netlist, tmp_path, liberty="ctrl_timing.lib"):
    output = tmp_path / "aurel_ctrl_xspice.spice"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(netlist), str(output),
         "--cells", str(CASES / "ctrl_cells.spice"), "--liberty", str(CASES / liberty)],
        capture_output=True, text=True)
    return result, output


def test_padded_netlist_converts(tmp_path):
    result, output = run(CASES / "ctrl_padded.v", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert lines[1] == ".subckt aurel_ctrl_xspice VIN VSS CLK bias_ok boost READY params: ready=0"
    assert lines[-1] == ".ends aurel_ctrl_xspice"

    # port cells stay transistors
    assert "X_4_ CLK VSS VSS VIN VIN n_0_ sky130_fd_sc_hd__clkbuf_1" in lines
    assert "X_11_ boost_q VSS VSS VIN VIN boost sky130_fd_sc_hd__buf_2" in lines

    # gates from the Liberty functions, flops with their resets and start states
    assert "A_6__Y [~d_ready_q ~d_boost_q] d_n_2_ d_or_0" in lines
    assert "A_7_ d_n_2_ d_n_0_ NULL ~d_n_1_ d_ready_q NULL d_dff_1" in lines
    assert "A_8_ d_n_3_ d_n_0_ ~d_n_1_ NULL d_boost_q NULL d_dff_2" in lines
    assert "A_9__LO d_n_3_ d_pulldown_3" in lines

    # delays at the third slew and load point, worst over the arcs, the slower edge for both
    assert ".model d_or_0 d_or(fall_delay=0.072n rise_delay=0.072n)" in lines
    assert any(line.startswith(".model d_dff_1 d_dff(clk_delay=0.322n") and "ic={0+(1)*ready}" in line
               for line in lines)
    assert any(line.startswith(".model d_dff_2") and "ic={1+(-1)*ready}" in line for line in lines)

    # bridges at VIN levels on both sides of the port cells
    assert "Abridge_in0 [n_0_] [d_n_0_] adc_bridge_4" in lines
    assert "Abridge_out1 [d_boost_q] [boost_q] dac_bridge_5" in lines
    # the port cells drive the gates' pin capacitance: both flops' CLK on n_0_,
    # their RESET_B and SET_B on n_1_
    assert "Cload_in0 n_0_ VSS 0.0037p" in lines
    assert "Cload_in1 n_1_ VSS 0.0069p" in lines
    assert ".model dac_bridge_5 dac_bridge(out_high={vdd} out_low=0 t_fall=100p t_rise=100p)" in lines


def test_garbled_netlist_fails(tmp_path):
    result, output = run(CASES / "ctrl_garbled.v", tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not output.exists()


def test_unknown_cell_fails(tmp_path):
    netlist = tmp_path / "unknown.v"
    netlist.write_text((CASES / "ctrl_padded.v").read_text().replace(
        "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nand2_8"))
    result, output = run(netlist, tmp_path)
    assert result.returncode != 0
    assert "sky130_fd_sc_hd__nand2_8" in result.stderr
    assert not output.exists()


def test_unreadable_function_fails(tmp_path):
    liberty = tmp_path / "odd.lib"
    liberty.write_text((CASES / "ctrl_timing.lib").read_text().replace(
        '"(!A) | (!B)"', '"!(A&B)"'))
    output = tmp_path / "out.spice"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(CASES / "ctrl_padded.v"), str(output),
         "--cells", str(CASES / "ctrl_cells.spice"), "--liberty", str(liberty)],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read function" in result.stderr


def test_unbuffered_ports_fail(tmp_path):
    # a flop driving a port would have to stay transistors
    result, output = run(CASES / "ctrl_good.v", tmp_path)
    assert result.returncode != 0
    assert not output.exists()


def test_top_swaps_the_logic(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".subckt aurel_ldo VIN VSS VOUT\n\nXfb VOUT VSS aurel_fb\n"
                   "Xctrl VIN VSS p2 bias_ok boost READY aurel_ctrl\n.ends aurel_ldo\n")
    output = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(TOP), "xspice", str(top), str(output)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert ".subckt aurel_ldo_xspice VIN VSS VOUT" in lines
    assert "Xctrl VIN VSS p2 bias_ok boost READY aurel_ctrl_xspice ready={ctrl_ready}" in lines
    assert lines[-1] == ".ends aurel_ldo_xspice"


def test_top_without_logic_fails(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".subckt aurel_ldo VIN VSS VOUT\nXfb VOUT VSS aurel_fb\n.ends aurel_ldo\n")
    result = subprocess.run([sys.executable, str(TOP), "xspice", str(top), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_open_top_splits_the_loop(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".subckt aurel_ldo VIN VSS VOUT VREF CLK EN RANGE READY\n"
                   "Xea VIN VSS VREF FB X CMP aurel_ea\nXfb VOUT FB CMP X normal VSS aurel_fb\n"
                   "Xctrl VIN VSS p2 bias_ok boost READY aurel_ctrl\n.ends aurel_ldo\n")
    output = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(TOP), "open", str(top), str(output)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert ".subckt aurel_ldo_open VIN VSS VOUT VREF CLK EN RANGE boost FB fb_div CMP cmp_fb" in lines
    assert "Xea VIN VSS VREF FB X CMP aurel_ea" in lines
    assert "Xfb VOUT fb_div cmp_fb X normal VSS aurel_fb" in lines
    assert not any("aurel_ctrl" in line for line in lines)


def test_pin_without_capacitance_fails(tmp_path):
    liberty = tmp_path / "nocap.lib"
    liberty.write_text((CASES / "ctrl_timing.lib").read_text().replace(
        "capacitance : 0.0018;", "", 1))
    output = tmp_path / "out.spice"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(CASES / "ctrl_padded.v"), str(output),
         "--cells", str(CASES / "ctrl_cells.spice"), "--liberty", str(liberty)],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "no capacitance on CLK" in result.stderr
    assert not output.exists()
