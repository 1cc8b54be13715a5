import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "clock_load"
SCRIPT = ROOT / "scripts" / "clock_load.py"

spec = importlib.util.spec_from_file_location("clock_load", SCRIPT)
clock_load = importlib.util.module_from_spec(spec)
spec.loader.exec_module(clock_load)

LoadError = clock_load.LoadError


def texts():
    return ((CASE / "wl_cal.v").read_text(), (CASE / "wl_cal.spef").read_text(), (CASE / "cells.lib").read_text())


def values(text):
    """{element: femtofarads} of the capacitors in a generated subcircuit."""
    return {name: float(value) for name, value in re.findall(r"^(c\w+) \S+ vss ([0-9.]+)f", text, re.M)}


# KNOWN ANSWER
# clk: 5.2 fF of wire (0.0052 pF) and the clock gate's CLK pin, 1.8 fF in the
# test library. The gate's GATE pin (1.7 fF) is not on clk, and the nets behind
# the gate (gclk, 8.1 fF, with the buffer's 2.5 fF; clknet_0_gclk, 30 fF) load
# the converter only through it, so none of them may appear.

def test_known_answer():
    text = clock_load.subcircuit(*texts(), "the test case")
    assert values(text) == {"cwire": pytest.approx(5.2), "c0clk": pytest.approx(1.8)}
    for absent in ("1.700", "8.100", "2.500", "30.000"):
        assert absent not in text


def test_femtofarad_spef_units():
    netlist, spef, liberty = texts()
    spef = spef.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF").replace("0.0052", "5.2").replace("0.0081", "8.1")
    assert values(clock_load.subcircuit(netlist, spef, liberty, "t")) == {
        "cwire": pytest.approx(5.2), "c0clk": pytest.approx(1.8)}


def test_wire_and_pin_are_not_swapped():
    netlist, spef, liberty = texts()
    spef = spef.replace("0.0052", "0.0011")
    liberty = liberty.replace("0.0018000000", "0.0031000000")
    assert values(clock_load.subcircuit(netlist, spef, liberty, "t")) == {
        "cwire": pytest.approx(1.1), "c0clk": pytest.approx(3.1)}


# MISSING OR GARBLED INPUT

def test_garbled_capacitance_fails():
    netlist, spef, liberty = texts()
    with pytest.raises(LoadError, match="not a capacitance"):
        clock_load.subcircuit(netlist, spef.replace("0.0052", "0.00x2"), liberty, "t")


def test_unknown_unit_fails():
    netlist, spef, liberty = texts()
    with pytest.raises(LoadError, match="C_UNIT"):
        clock_load.subcircuit(netlist, spef.replace("*C_UNIT 1 PF", "*C_UNIT 1 XF"), liberty, "t")


def test_missing_clock_net_fails():
    netlist, spef, liberty = texts()
    with pytest.raises(LoadError, match="no net clk"):
        clock_load.subcircuit(netlist, spef.replace("*D_NET *1 0.0052", "*D_NET *9 0.0052"), liberty, "t")


def test_undriven_port_fails():
    netlist, spef, liberty = texts()
    with pytest.raises(LoadError, match="no cell is driven"):
        clock_load.subcircuit(netlist.replace(".CLK(clk)", ".CLK(en)"), spef, liberty, "t")


def test_missing_cell_fails():
    netlist, spef, liberty = texts()
    with pytest.raises(LoadError, match="no cell sky130_fd_sc_hd__dlclkp_1"):
        clock_load.subcircuit(netlist, spef, liberty.replace("dlclkp_1", "dlclkp_2"), "t")


def test_missing_pin_capacitance_fails():
    netlist, spef, liberty = texts()
    liberty = liberty.replace("capacitance : 0.0018000000;", "")
    with pytest.raises(LoadError, match="no input capacitance for sky130_fd_sc_hd__dlclkp_1 pin CLK"):
        clock_load.subcircuit(netlist, spef, liberty, "t")


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASE / "wl_cal.v"), str(tmp_path / "none.spef"),
                             str(CASE / "cells.lib"), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "no file" in result.stderr
    assert not (tmp_path / "out.spice").exists()
