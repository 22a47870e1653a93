"""Figures of the SAR flow from the STA log and the detailed router's reports."""

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
UNCONSTRAINED_NS = 1e6


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def worst_slacks(sta_text):
    """Worst setup and hold slack in ns over both corners."""
    slacks = {}
    for line in sta_text.splitlines():
        if not line.startswith("slack "):
            continue
        match = re.fullmatch(r"slack (\w+) (\w+) (\S+)", line.strip())
        if not match or match[1] not in CORNERS or match[2] not in CHECKS:
            raise ReportError(f"unparsed slack line: {line!r}")
        try:
            value = float(match[3])
        except ValueError:
            raise ReportError(f"unparsed slack value: {line!r}") from None
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
            raise ReportError(f"no constrained path behind {line!r}")
        key = (match[1], match[2])
        if key in slacks:
            raise ReportError(f"slack printed twice: {line!r}")
        slacks[key] = value

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise ReportError("no slack for " + ", ".join(missing))
    return {check: min(slacks[corner, check] for corner in CORNERS) for check in CHECKS}


def route_violations(drc_text, route_log_text):
    """Violations left by the detailed router.

    The router writes an empty report when it leaves none, so its log's last
    count must be there too, and the larger of the two counts stands.
    """
    counts = re.findall(r"Number of violations = (\d+)\.", route_log_text)
    if not counts or "Complete detail routing" not in route_log_text:
        raise ReportError("the detailed router's log has no final violation count")
    in_report = 0
    for line in drc_text.splitlines():
        if line.startswith("violation type:"):
            in_report += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise ReportError(f"unparsed line in the DRC report: {line!r}")
    return max(int(counts[-1]), in_report)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sta", required=True, help="log of flow/sta.tcl")
    parser.add_argument("--drc", required=True, help="5_route_drc.rpt")
    parser.add_argument("--route-log", required=True, help="5_2_route.log")
    args = parser.parse_args(argv)

    try:
        slacks = worst_slacks(read_text(args.sta))
        violations = route_violations(read_text(args.drc), read_text(args.route_log))
    except ReportError as error:
        print(f"sar_flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {slacks['setup']:.3f}")
    print(f"hold_slack_ns = {slacks['hold']:.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
