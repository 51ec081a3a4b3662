"""Slack and routing figures of the logic's stock flow run, from OpenSTA's path reports and the detailed router's outputs."""

import re
import sys
from pathlib import Path

STAGE = "ihp-sg13g2/iadc_logic/base"
CORNERS = ("slow", "fast")

PATH_TYPE = re.compile(r"^Path Type: (\S+)", re.M)
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
VIOLATION = re.compile(r"^violation type:", re.M)
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class FlowReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"can't read {path}: {error.strerror}") from None


def worst_slack(text, check):
    """Least slack of the paths in a report_checks report, whose paths must all be of type check (max or min)."""
    types = PATH_TYPE.findall(text)
    slacks = SLACK.findall(text)
    if not types:
        raise FlowReportError("the report holds no path")
    if set(types) != {check}:
        raise FlowReportError(f"the report holds paths of type {', '.join(sorted(set(types)))}, not {check}")
    if len(slacks) != len(types):
        raise FlowReportError(f"{len(types)} paths but {len(slacks)} readable slacks")
    for value, state in slacks:
        if value.startswith("-") != (state == "VIOLATED"):
            raise FlowReportError(f"slack {value} is marked {state}")
        if state == "VIOLATED" and float(value) == 0:
            raise FlowReportError(f"a violated slack reads {value}, so the report has too few digits")
    return min(float(value) for value, _ in slacks)


def route_violations(report, log):
    """Violations left by the detailed router: the entries of its DRC report, which must agree with its last count."""
    entries = len(VIOLATION.findall(report))
    if report.strip() and not entries:
        raise FlowReportError("the DRC report is not empty but holds no violation entry")
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise FlowReportError("the detailed-route log gives no violation count")
    if int(counts[-1]) != entries:
        raise FlowReportError(f"the router's last count is {counts[-1]} but its DRC report lists {entries}")
    return entries


def figures(run):
    run = Path(run)
    found = {}
    for corner in CORNERS:
        for check, name in (("max", "setup"), ("min", "hold")):
            path = run / "timing" / f"{corner}.{check}.rpt"
            try:
                found[f"{name}_slack_{corner}_ns"] = worst_slack(read(path), check)
            except FlowReportError as error:
                raise FlowReportError(f"{path}: {error}") from None
    report = read(run / "reports" / STAGE / "5_route_drc.rpt")
    log = read(run / "logs" / STAGE / "5_2_route.log")
    found["route_violations"] = route_violations(report, log)
    return found


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1])
    except FlowReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {found[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {found[f'hold_slack_{corner}_ns']:.4f}")
    print(f"route_violations = {found['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
