"""Cold start of the logic around the phase-domain model: time from reset release to lock."""

import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tests.logic import runner  # noqa: E402


class ColdStartError(RuntimeError):
    pass


def lock_time_us(parameters, temperature_c, folder):
    """Run one cold start in folder and return the time from reset release to lock (us)."""
    parameters = Path(parameters).resolve()
    if not parameters.exists():
        raise ColdStartError(f"no parameter file {parameters}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / "cold_start.json"
    if result.exists():
        result.unlink()
    print(f"cocotb cold_start with {parameters.name} at {temperature_c:g} C", flush=True)
    tests, failures, cases = runner.run("pll_ctrl", "cold_start_case", folder / "sim", extra_env={
        "LOGIC_PARAMETERS": str(parameters), "LOGIC_TEMPERATURE": repr(float(temperature_c)),
        "LOGIC_RESULT": str(result)})
    if not result.exists():
        raise ColdStartError("the cold start wrote no result")
    values = json.loads(result.read_text())
    if tests != 1 or failures or not values["locked"]:
        raise ColdStartError(f"the cold start failed: {values}")
    return float(values["lock_time_us"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="model parameter file (JSON)")
    parser.add_argument("temperature", type=float, help="die temperature (C)")
    parser.add_argument("--folder", help="build and run folder (default: $SIGNOFF_DIR/cold_start or build/dev/cold_start)")
    arguments = parser.parse_args()
    default = Path(os.environ["SIGNOFF_DIR"]) / "cold_start" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "dev" / "cold_start"
    try:
        value = lock_time_us(arguments.parameters, arguments.temperature, arguments.folder or default)
    except Exception as error:  # a build, simulator or calibration failure must fail the caller
        print(f"cold_start failed: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"lock_time_us = {value:.3f}")


if __name__ == "__main__":
    main()
