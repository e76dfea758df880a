"""Reset test of the calibration logic in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["pll_ctrl", "sequencer", "gm_search", "band_search", "registers", "lock_detector"]
TESTBENCH = ROOT / "tests" / "cases" / "pll_ctrl_reset_tb.sv"


def run(rtl_folder, folder):
    """Build and run the testbench; return the figures it printed."""
    program = folder / "pll_ctrl_reset_tb.vvp"
    sources = [str(rtl_folder / f"{name}.sv") for name in SOURCES]
    print("iverilog pll_ctrl_reset_tb", flush=True)
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program), *sources, str(TESTBENCH)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{built.stdout}{built.stderr}")

    print("vvp pll_ctrl_reset_tb", flush=True)
    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=300, cwd=folder)
    print(ran.stdout, end="")
    if ran.returncode != 0:
        raise RuntimeError(f"vvp failed:\n{ran.stderr}")
    figures = {name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (-?\d+)$", ran.stdout)}
    for name in ("unknown_bits", "samples", "output_bits"):
        if name not in figures:
            raise RuntimeError(f"the testbench printed no {name}")
    if figures["samples"] < 100:
        raise RuntimeError(f"only {figures['samples']} samples were checked")
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "dev" / "reset"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        run(ROOT / "rtl", folder.resolve())
    except (RuntimeError, OSError, subprocess.SubprocessError) as error:
        print(f"reset failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
