"""Lock detector tests."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "lock_detector.sv"
TESTBENCH = ROOT / "tests" / "cases" / "lock_detector_tb.sv"
BENCH = ROOT / "benches" / "cosim_lock.py"


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH; the logic tests need Icarus Verilog and ngspice"
    return path


def test_testbench_passes_every_case(tmp_path):
    # Build with Icarus
    program = tmp_path / "lock_detector_tb.vvp"
    print("iverilog lock_detector_tb", flush=True)
    built = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(program), str(RTL), str(TESTBENCH)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr

    # Run every case
    print("vvp lock_detector_tb", flush=True)
    ran = subprocess.run([tool("vvp"), "-n", str(program)], capture_output=True, text=True, timeout=300)
    print(ran.stdout)
    summary = re.search(r"lock_detector_tb: (\d+) passed, (\d+) failed", ran.stdout)
    assert ran.returncode == 0 and summary, ran.stdout + ran.stderr
    assert int(summary[2]) == 0 and int(summary[1]) >= 20, summary[0]
    assert re.search(r"(?m)^PASS$", ran.stdout)


def test_cosimulation_bridges_the_logic(tmp_path):
    # Run the ngspice bench through d_cosim
    tool("iverilog")
    tool("ngspice")
    print("benches/cosim_lock.py", flush=True)
    ran = subprocess.run([sys.executable, str(BENCH)], capture_output=True, text=True, timeout=300,
                         cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    print(ran.stdout)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", ran.stdout)}
    assert figures["locked_in_lock"] == 1
    assert 17 <= figures["lock_cycles"] <= 22
    assert figures["locked_with_wide"] == 0
    assert figures["loss_of_lock_with_wide"] == 1 and figures["locked_after_wide"] == 0
    assert figures["clear_pulses"] == figures["clear_cycles"]
