#!/usr/bin/env python3
"""aurel_ctrl through the stock OpenROAD flow on sky130hd; prints its worst slacks and violations."""
import json
import os
import re
import subprocess
import sys
import tempfile
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/aurel_ctrl.mk"
SLACK_SCRIPT = ROOT / "flow/slack.tcl"
CORNERS = ("slow", "fast")

GROUP_LINE = re.compile(r"^(\S.*?)\s+(-?\d+(?:\.\d+)?)$")


class FlowError(Exception):
    pass


def slacks(text):
    """Worst setup and hold slack in ns over every path group and both corners of slack_by_corner.rpt."""
    found = {}
    corner = kind = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("---") or re.fullmatch(r"Group\s+Slack", line):
            continue
        if match := re.fullmatch(r"corner (\w+)", line):
            corner, kind = match[1], None
        elif line in ("setup", "hold"):
            kind = line
        elif (match := GROUP_LINE.match(line)) and corner and kind:
            found.setdefault((corner, kind), []).append(float(match[2]))
        else:
            raise FlowError(f"slack report line {number} not understood: {line!r}")

    missing = [f"{corner} {kind}" for corner in CORNERS for kind in ("setup", "hold") if not found.get((corner, kind))]
    if missing:
        raise FlowError(f"the slack report has no {', '.join(missing)} slack")
    setup = min(value for corner in CORNERS for value in found[corner, "setup"])
    hold = min(value for corner in CORNERS for value in found[corner, "hold"])
    return setup, hold


def route_violations(text):
    """Detailed-route DRC errors and antenna-violating nets from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the route metrics are not JSON: {error}") from None
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or value < 0:
            raise FlowError(f"the route metrics give no count {key}")
        total += value
    return total


def drc_markers(text):
    """Markers in KLayout's DRC report database of the final GDS."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the DRC report is not a KLayout report database: {error}") from None
    items = database.find("items")
    if database.tag != "report-database" or database.find("categories") is None or items is None:
        raise FlowError("the DRC report has no categories or items")
    return len(items.findall("item"))


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def flow(folder, cores, *targets):
    command = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={folder}", f"NUM_CORES={cores}", *targets]
    with open(folder / "flow.log", "a") as log:
        done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=os.environ | {"AUREL_ROOT": str(ROOT)})
    if done.returncode:
        raise FlowError(f"make {' '.join(targets)} exited with {done.returncode}; see {folder / 'flow.log'}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else Path(tempfile.mkdtemp(prefix="ctrl_flow_"))
    folder.mkdir(parents=True, exist_ok=True)
    # The flow shares the machine with the sign-off's other runs, where more threads made it slower.
    cores = int(os.environ.get("NUM_CORES") or min(2, os.cpu_count() or 1))
    reports = folder / "reports/sky130hd/aurel_ctrl/base"
    logs = folder / "logs/sky130hd/aurel_ctrl/base"

    try:
        for variable in ("FLOW_HOME", "PDK_ROOT"):
            if not os.environ.get(variable):
                raise FlowError(f"{variable} is not set")

        start = time.monotonic()
        flow(folder, cores, "finish")
        flow(folder, cores, "drc")
        flow(folder, cores, "run", f"RUN_SCRIPT={SLACK_SCRIPT}", "RUN_LOG_NAME_STEM=slack")
        seconds = time.monotonic() - start

        setup, hold = slacks(read(reports / "slack_by_corner.rpt"))
        violations = route_violations(read(logs / "5_2_route.json")) + drc_markers(read(reports / "6_drc.lyrdb"))
    except FlowError as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1

    print(f"ctrl_flow: {seconds:.0f} s on {cores} cores in {folder}")
    print(f"setup_slack_ns = {setup}")
    print(f"hold_slack_ns = {hold}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
