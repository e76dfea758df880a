"""Build and run cocotb tests of the logic in Icarus."""

import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
MODULES = ["pll_ctrl", "sequencer", "gm_search", "band_search", "registers", "lock_detector"]


def sources(rtl_folder=None):
    folder = Path(rtl_folder) if rtl_folder else ROOT / "rtl"
    return [folder / f"{name}.sv" for name in MODULES]


def run(top, test_module, build_dir, rtl_folder=None, testcase=None, extra_env=None, parameters=None):
    """Build top with Icarus, run the cocotb module, and return (tests, failures, results)."""
    from cocotb_tools.runner import get_runner

    if not shutil.which("iverilog"):
        raise RuntimeError("iverilog is not on PATH")
    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=sources(rtl_folder), hdl_toplevel=top, build_dir=build_dir, always=True,
                 timescale=("1ps", "1ps"), parameters=parameters or {}, build_args=["-Wall"])

    # Put the test modules and the project on the test's path, which the runner takes from sys.path
    for folder in (str(ROOT), str(HERE)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    results = build_dir / f"results_{test_module}.xml"
    if results.exists():
        results.unlink()
    # The runner exits when a test fails; the results file still tells which
    try:
        runner.test(hdl_toplevel=top, test_module=test_module, testcase=testcase, build_dir=build_dir,
                    test_dir=build_dir, results_xml=str(results), seed=1,
                    extra_env=dict(extra_env or {}))
    except SystemExit:
        pass
    return read_results(results)


def read_results(path):
    """Count the test cases and failures of a cocotb results file."""
    path = Path(path)
    if not path.exists():
        raise RuntimeError(f"no results file {path}")
    tree = ElementTree.parse(path)
    cases = []
    for case in tree.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        cases.append((case.get("name"), failed))
    if not cases:
        raise RuntimeError(f"no test case in {path}")
    return len(cases), sum(failed for _, failed in cases), cases


if __name__ == "__main__":
    print(run(sys.argv[1], sys.argv[2], ROOT / "build" / "dev" / "logic" / sys.argv[2]))
