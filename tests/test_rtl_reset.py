"""Reset test of pll_ctrl and its script."""

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "reset.py"

spec = importlib.util.spec_from_file_location("reset_bench", BENCH)
reset_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reset_bench)


def copy_rtl(folder):
    rtl = folder / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    return rtl


def test_no_unknown_output_after_reset(tmp_path):
    print("reset testbench on the RTL", flush=True)
    figures = reset_bench.run(ROOT / "rtl", tmp_path)
    assert figures["unknown_bits"] == 0
    assert figures["output_bits"] == 43 and figures["samples"] > 1000


def test_undriven_output_is_counted(tmp_path):
    # Leave the four gm_en bits undriven
    rtl = copy_rtl(tmp_path)
    top = rtl / "pll_ctrl.sv"
    text = top.read_text()
    line = "    assign gm_en = gm_override ? gm_override_code : gm_code;\n"
    assert line in text
    top.write_text(text.replace(line, ""))
    print("reset testbench with gm_en undriven", flush=True)
    figures = reset_bench.run(rtl, tmp_path)

    # gm_en itself and its copy in the codes register as read back
    assert figures["unknown_bits"] == 8


def test_unreset_flop_is_counted(tmp_path):
    # Drop the reset value of cp_enable
    rtl = copy_rtl(tmp_path)
    sequencer = rtl / "sequencer.sv"
    text = sequencer.read_text()
    line = "            cp_enable    <= 1'b0;\n"
    assert text.count(line) == 1
    sequencer.write_text(text.replace(line, ""))
    print("reset testbench with cp_enable not reset", flush=True)
    figures = reset_bench.run(rtl, tmp_path)
    assert figures["unknown_bits"] >= 1


def test_missing_source_fails(tmp_path):
    rtl = copy_rtl(tmp_path)
    (rtl / "gm_search.sv").unlink()
    with pytest.raises(RuntimeError):
        reset_bench.run(rtl, tmp_path)


def test_command_exits_non_zero_when_it_cannot_build(tmp_path):
    # An empty PATH hides iverilog
    print("benches/reset.py without Icarus", flush=True)
    ran = subprocess.run([sys.executable, str(BENCH)], capture_output=True, text=True,
                         env={**os.environ, "PATH": str(tmp_path), "SIGNOFF_DIR": str(tmp_path)})
    assert ran.returncode != 0
    assert "unknown_bits" not in ran.stdout
