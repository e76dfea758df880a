"""Parallel fingers of an extraction merged into multi-finger devices."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import merge_fingers  # noqa: E402

SCHEMATIC = """* schematic
.subckt cell d g s vss
x1 d g s vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3
.ends cell
"""

# Three fingers in alternate orientation, a shorted dummy and a wiring capacitor
EXTRACTED = """* cell, extracted by Magic
.subckt cell d g s vss
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=4 l=0.15
X1 s g d vss sky130_fd_pr__nfet_01v8 ad=5 pd=6 as=0 ps=0 w=4 l=0.15
X2 d g s vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=7 ps=8 w=4 l=0.15
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15
Cw0 d vss 1e-15
.ends cell
"""


def merged(tmp_path, extracted=EXTRACTED, schematic=SCHEMATIC):
    (tmp_path / "x.spice").write_text(extracted)
    (tmp_path / "s.spice").write_text(schematic)
    return merge_fingers.merge(tmp_path / "x.spice", tmp_path / "s.spice", "cell")


def test_fingers_sum_on_the_schematic_drain(tmp_path):
    lines = [line for line in merged(tmp_path).splitlines() if line.startswith("Xm")]
    main = next(line for line in lines if " d g s " in line)
    assert "w=12 " in main and " nf=3 " in main
    # X1 is turned, so its as joins the drain side and its ad the source side
    assert "ad=1 " in main and "as=15 " in main and "pd=2 " in main and "ps=18" in main


def test_dummy_and_wiring_kept(tmp_path):
    text = merged(tmp_path)
    assert "vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1" in text
    assert "Cw0 d vss 1e-15" in text
    assert text.rstrip().endswith(".ends cell")


def test_schematic_without_the_cell_fails(tmp_path):
    with pytest.raises(SystemExit):
        merged(tmp_path, schematic="* nothing\n")
