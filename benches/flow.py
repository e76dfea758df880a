# pll_ctrl through the stock flow

import math
import os
import re
import subprocess
import sys
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
LIB_DIR = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": LIB_DIR / "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": LIB_DIR / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
STAGE = "sky130hd/pll_ctrl/base"
STA_MINUTES = 30

STA_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_spef {spef}
set ::clock_tree_built 1
source {sdc}
set_propagated_clock [all_clocks]
report_checks -path_delay min_max -group_path_count 1 -format end
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class ReportError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"unparsed {what}: {text!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} is not finite: {text!r}")
    return value


def read_report(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def route_violations(route_log, drc_report):
    # Take the last count the detailed router printed
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", route_log)
    if not counts:
        raise ReportError("no 'Number of violations' line in the detailed route log")
    count = int(counts[-1])

    # Check it against the router's own DRC report
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if count == 0 and drc_report.strip():
        raise ReportError("the route log counts no violation but the DRC report is not empty")
    if count and listed != count:
        raise ReportError(f"the route log counts {count} violations, the DRC report lists {listed}")
    return count


def worst_slacks(sta_log):
    slacks = {}
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (\S+)\s*$", sta_log, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"expected one 'worst slack {side}' line, found {len(found)}")
        slacks[side] = number(found[0], f"worst slack {side}")
    return slacks


def cell_usage(report_log):
    # Fill cells are left out, as in the flow's design area
    match = re.search(r"^Cell type report:.*?\n(.*?)^\s*Total\s+(\d+)\s+(\S+)\s*$", report_log,
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise ReportError("no cell type report with a total in the final report log")
    fill = re.search(r"^\s*Fill cell\s+(\d+)\s+\S+\s*$", match.group(1), re.MULTILINE)
    return int(match.group(2)) - (int(fill.group(1)) if fill else 0)


def design_area(report_log):
    found = re.findall(r"^Design area (\S+) um\^2", report_log, re.MULTILINE)
    if not found:
        raise ReportError("no 'Design area' line in the final report log")
    return number(found[-1], "design area")


def corner_power(finish_report):
    section = re.search(r"^finish report_power\s*\n-+\n(.*?)(?:^=+$|\Z)", finish_report,
                        re.MULTILINE | re.DOTALL)
    if not section:
        raise ReportError("no report_power section in the final report")
    power = {}
    for corner, table in re.findall(r"^Corner: (\S+)\s*\n(.*?)(?=^Corner: |\Z)", section.group(1),
                                    re.MULTILINE | re.DOTALL):
        total = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", table, re.MULTILINE)
        if not total:
            raise ReportError(f"no Total row in the power table of corner {corner}")
        power[corner] = number(total.group(1), f"total power at {corner}")
    missing = set(CORNERS) - set(power)
    if missing:
        raise ReportError(f"no power table for corner {', '.join(sorted(missing))}")
    return power


def run_sta(work, corner, liberty):
    results = work / "results" / STAGE
    for path in (liberty, results / "6_final.odb", results / "6_final.spef"):
        if not path.is_file():
            raise ReportError(f"missing {path}")
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, odb=results / "6_final.odb",
                                        spef=results / "6_final.spef",
                                        sdc=PROJECT / "flow/constraint.sdc"))
    log = work / f"sta_{corner}.log"
    with open(log, "w") as out:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                                stdout=out, stderr=subprocess.STDOUT, timeout=STA_MINUTES * 60)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\[?ERROR", text, re.MULTILINE):
        raise ReportError(f"OpenSTA failed at {corner} (exit {result.returncode}), see {log}")
    return worst_slacks(text)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or PROJECT / "build/dev/flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Run the flow
    flow = subprocess.run(["bash", str(PROJECT / "flow/run.sh"), str(work)], cwd=PROJECT)
    if flow.returncode != 0:
        print(f"flow: run.sh failed with exit {flow.returncode}", file=sys.stderr)
        return 1

    # Read the flow's reports
    print("flow: reading reports", flush=True)
    logs = work / "logs" / STAGE
    reports = work / "reports" / STAGE
    figures = {}
    try:
        figures["route_violations"] = route_violations(read_report(logs / "5_2_route.log"),
                                                       read_report(reports / "5_route_drc.rpt"))
        for corner, liberty in CORNERS.items():
            print(f"flow: timing at {corner}", flush=True)
            slacks = run_sta(work, corner, liberty)
            print(f"flow: {corner} setup {slacks['max']:.4f} ns, hold {slacks['min']:.4f} ns", flush=True)
            figures[f"slack_{corner}_ns"] = min(slacks.values())
        report_log = read_report(logs / "6_report.log")
        figures["cell_count"] = cell_usage(report_log)
        figures["area_um2"] = design_area(report_log)
        power = corner_power(read_report(reports / "6_finish.rpt"))
        figures["power_mw"] = max(power.values()) * 1e3
    except (ReportError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # Print the figures
    print(f"route_violations = {figures['route_violations']}")
    print(f"slack_slow_ns = {figures['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {figures['slack_fast_ns']:.4f}")
    print(f"cell_count = {figures['cell_count']}")
    print(f"area_um2 = {figures['area_um2']:.1f}")
    print(f"power_mw = {figures['power_mw']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
