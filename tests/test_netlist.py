"""Devices found by their terminals."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pll import netlist  # noqa: E402

CELL = """* test cell
.subckt cell a b vdd vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X1 vss b a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X2 vdd b a vdd sky130_fd_pr__pfet_01v8
+ w=2 l=0.15
X3 a vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends cell
"""


@pytest.fixture
def cell(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(CELL)
    return path


def test_both_orientations_with_sign(cell):
    found = netlist.mosfets(cell, "cell", drain="a", gate="b", model="nfet")
    assert found == [("x0", "sky130_fd_pr__nfet_01v8", 1), ("x1", "sky130_fd_pr__nfet_01v8", -1)]


def test_continuation_line_and_model(cell):
    assert netlist.mosfets(cell, "cell", drain="a", gate="b", model="pfet") == [("x2", "sky130_fd_pr__pfet_01v8", -1)]


def test_capacitor_is_no_mosfet(cell):
    assert netlist.mosfets(cell, "cell", drain="a", gate="vss") == []


def test_current_expression_signs(cell):
    devices = netlist.mosfets(cell, "cell", drain="a", gate="b", model="nfet")
    text = netlist.current("xtop", devices)
    assert text == "(@m.xtop.x0.msky130_fd_pr__nfet_01v8[id] - @m.xtop.x1.msky130_fd_pr__nfet_01v8[id])"


def test_missing_subcircuit_and_device(cell):
    with pytest.raises(netlist.NetlistError):
        netlist.mosfets(cell, "other")
    with pytest.raises(netlist.NetlistError):
        netlist.current("xtop", [])
