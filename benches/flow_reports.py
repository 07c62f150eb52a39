#!/usr/bin/env python3
"""Print the routed lesta_ctrl's figures from the reports that make flow wrote.

Reads build/flow: the detailed router's metrics and DRC report, the flow's final metrics
(maximum slew, capacitance and fanout violations) and the setup and hold slack at the slow
and the fast corner (flow/report.tcl). A missing report, a missing metric or a line that does
not parse ends the bench with an error: nothing stands in for a figure that was not read.
"""

import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
LOGS = WORK / "logs" / "sky130hd" / "lesta_ctrl" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "lesta_ctrl" / "base"
SLACKS = ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"]


def fail(message):
    print(f"flow_reports: {message} (run make flow)", file=sys.stderr)
    sys.exit(1)


def metric(path, key):
    if not path.is_file():
        fail(f"no {path.relative_to(ROOT)}")
    data = json.loads(path.read_text())
    if key not in data:
        fail(f"no {key} in {path.relative_to(ROOT)}")
    value = data[key]
    if not isinstance(value, (int, float)):
        fail(f"{key} in {path.relative_to(ROOT)} is {value!r}, not a number")
    return value


def main():
    route = LOGS / "5_2_route.json"
    final = LOGS / "6_report.json"

    # the detailed router's violations: its metric, and the markers of its DRC report
    drc_errors = metric(route, "detailedroute__route__drc_errors")
    drc_report = REPORTS / "5_route_drc.rpt"
    if not drc_report.is_file():
        fail(f"no {drc_report.relative_to(ROOT)}")
    markers = sum(1 for line in drc_report.read_text().splitlines() if line.startswith("violation type"))
    if markers != drc_errors:
        fail(f"the router's metric gives {drc_errors} violations and its report {markers}")
    antenna = metric(route, "detailedroute__antenna__violating__nets")
    electrical = sum(metric(final, f"finish__timing__drv__{name}") for name in ("max_slew", "max_cap", "max_fanout"))

    # setup and hold slack, each corner with its own Liberty alone
    timing = WORK / "lesta_ctrl_timing.rpt"
    if not timing.is_file():
        fail(f"no {timing.relative_to(ROOT)}")
    slacks = {}
    for line in timing.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+(?:\.\d+)?)", line.strip())
        if not match or match.group(1) not in SLACKS:
            fail(f"unparsed line in {timing.relative_to(ROOT)}: {line!r}")
        slacks[match.group(1)] = float(match.group(2))
    missing = [name for name in SLACKS if name not in slacks]
    if missing:
        fail(f"no {', '.join(missing)} in {timing.relative_to(ROOT)}")

    print(f"route_drc_errors = {drc_errors}")
    print(f"antenna_nets = {antenna}")
    print(f"electrical_violations = {electrical}")
    for name in SLACKS:
        print(f"{name} = {slacks[name]:.4f}")


if __name__ == "__main__":
    main()
