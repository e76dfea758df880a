"""Block bench helper tests."""

import pytest

from model import blocks
from model.corner import pump_current
from model.params import nominal
from pll.ngspice import SimulationError

TEXT = """* made up
.subckt thing a b
+ c vdd vss w=1
r1 a b 1k
.ends thing
.subckt div16_tspc clk fdiv vdd vss
xm1 q1 clk vdd vdd p
xmb1 ck2 q1 vss vss n
xmb9 ck10 q9 vss vss n
xmb3 ck3 q2 vss vss n
.ends div16_tspc
"""


def test_subckt_ports_with_a_continuation_line():
    assert blocks.subckt_ports(TEXT, "thing") == ["a", "b", "c", "vdd", "vss"]
    with pytest.raises(SimulationError):
        blocks.subckt_ports(TEXT, "nothing")


def test_ripple_clocks_in_numeric_order():
    assert blocks.ripple_clocks(TEXT) == ["ck2", "ck3", "ck10"]
    with pytest.raises(SimulationError):
        blocks.ripple_clocks(".subckt other a\n.ends other\n")


def test_place_renames_pll_nodes_and_grounds_vss():
    line = blocks.place("xfilter", {"vctrl": "ctrl_open", "clamp": "clamp_off"}, "xopen")
    words = line.split()
    assert words[0] == "xopen" and words[-1] == "loop_filter"
    assert "ctrl_open" in words and "clamp_off" in words and "0" in words
    assert "vctrl" not in words and "vss" not in words
    with pytest.raises(SimulationError):
        blocks.place("xfilter", {"no_such_node": "x"})
    with pytest.raises(SimulationError):
        blocks.place("xnothing", {})


def test_header_at_sets_the_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include models\n.temp 27\n.param vdd=1.8\n")
    text = open(blocks.header_at(header, -40.0, tmp_path)).read()
    assert ".temp -40\n" in text and ".temp 27" not in text and ".param vdd=1.8" in text
    header.write_text("* tt\n.param vdd=1.8\n")
    with pytest.raises(SimulationError):
        blocks.header_at(header, 125.0, tmp_path)


def test_pump_current_is_the_mean_of_up_and_down():
    params = nominal()
    params["pump"] = {"up_a": [250e-6, 0.0, 0.0], "down_a": [230e-6, 10e-6, 0.0], "start": []}
    assert pump_current(params, 1.0) == pytest.approx(245e-6)
