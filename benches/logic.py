"""Logic bench: pll_ctrl closed around the phase-domain model in cocotb."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tests.logic import runner  # noqa: E402

PARAMETERS = ROOT / "tests" / "cases" / "model_tt.json"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "dev" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not PARAMETERS.exists():
        print(f"logic failed: no parameter file {PARAMETERS}", file=sys.stderr)
        sys.exit(1)

    # Build pll_ctrl and run every case
    print(f"cocotb bench_cases with {PARAMETERS.relative_to(ROOT)}", flush=True)
    try:
        tests, failures, cases = runner.run("pll_ctrl", "bench_cases", folder / "sim",
                                            extra_env={"LOGIC_PARAMETERS": str(PARAMETERS)})
    except Exception as error:  # a build or simulator failure must fail the bench
        print(f"logic failed: {error}", file=sys.stderr)
        sys.exit(1)

    for name, failed in cases:
        print(f"{name}: {'FAIL' if failed else 'pass'}")
    print(f"failures = {failures}")
    print(f"cases = {tests}")


if __name__ == "__main__":
    main()
