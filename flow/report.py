"""Figures of the mode logic's flow run, read from the flow's own reports."""

import json
import re
import sys
from pathlib import Path

STAGE = Path("ihp-sg13g2") / "mode_ctrl" / "base"

# waveform of p1 (clk) and p2 (clk2) in constraint.sdc
CLOCKS = [("clk", 0, 44), ("clk2", 45, 89)]


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path} can't be read: {error.strerror}") from None


def section_slack(text, heading):
    """Worst slack of the path groups listed under a heading of 6_mode_ctrl.rpt."""
    lines = text.splitlines()
    try:
        start = lines.index(heading)
    except ValueError:
        raise ReportError(f"no section '{heading}'") from None
    slacks = []
    for line in lines[start + 1:]:
        if line.startswith(("setup slack", "hold slack", "antenna", "unrouted")):
            break
        match = re.fullmatch(r"(\S.*?)\s+(-?\d+\.\d+)", line.strip())
        if match:
            slacks.append(float(match.group(2)))
    if not slacks:
        raise ReportError(f"section '{heading}' has no slack")
    return min(slacks)


def count(text, label):
    match = re.search(rf"^{label} (\d+)$", text, re.MULTILINE)
    if not match:
        raise ReportError(f"no line '{label} N'")
    return int(match.group(1))


def figures(run):
    run = Path(run)
    route = read(run / "logs" / STAGE / "5_2_route.json")
    try:
        drc = int(json.loads(route)["detailedroute__route__drc_errors"])
    except (ValueError, KeyError, TypeError):
        raise ReportError("5_2_route.json has no detailedroute__route__drc_errors") from None

    report = read(run / "reports" / STAGE / "6_mode_ctrl.rpt")

    # global route redefines the clocks at 50 % duty, which read_sdc.tcl undoes
    sdc = read(run / "results" / STAGE / "6_final.sdc")
    for name, rise, fall in CLOCKS:
        waveform = rf"-waveform \{{{rise}\.0+ {fall}\.0+\}}"
        if not re.search(rf"create_clock -name {name} .*{waveform}", sdc):
            raise ReportError(f"6_final.sdc has lost the 44 ns high time of {name}")

    return {
        "violations": drc + count(report, "antenna violations") + count(report, "unrouted nets"),
        "setup_slack_ns": section_slack(report, "setup slack, corner slow"),
        "hold_slack_ns": section_slack(report, "hold slack, corner fast"),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: report.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        result = figures(argv[1])
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
