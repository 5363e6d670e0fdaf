# ---------------------------------------------------------------------------
# flow_reports.py      slack and routing figures of the routed sequencer
# ---------------------------------------------------------------------------
"""Figures of the sequencer's OpenROAD flow, read from its reports.

Every figure must come from a report that exists and reads cleanly. A
missing or garbled report raises ReportError, so no figure is printed.
"""

import argparse
import json
import math
import pathlib
import re
import sys

PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"
VARIANT = "base"

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DERATES = {"early": 0.95, "late": 1.05}

SLACK_REPORT = "corner_slack.rpt"
ROUTE_REPORT = "5_route_drc.rpt"
ROUTE_METRICS = "5_2_route.json"
ROUTE_METRIC = "detailedroute__route__drc_errors"
FINAL_SDC = "6_final.sdc"
VIOLATION_MARK = "violation type:"


class ReportError(RuntimeError):
    """A flow report that is missing, garbled or incomplete."""


# ---------------------------------------------------------------------------
# files
# ---------------------------------------------------------------------------
def folder(work, kind):
    """One of the flow's reports, results or logs folders for the sequencer."""
    return pathlib.Path(work) / kind / PLATFORM / DESIGN / VARIANT


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: cannot be read ({error})") from error


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not a finite number")
    return value


# ---------------------------------------------------------------------------
# slack
# ---------------------------------------------------------------------------
def worst_slacks(text, source=SLACK_REPORT):
    """Worst setup and hold slack (ns) over every corner and path group.

    Each line holds a corner, a check, an endpoint and its slack, and every
    corner must have at least one path for each check.
    """
    slacks = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        where = f"{source} line {line_number}"
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) < 4:
            raise ReportError(f"{where}: expected corner, check, endpoint and slack")
        corner, check, slack = fields[0], fields[1], fields[-1]
        if corner not in CORNERS:
            raise ReportError(f"{where}: unknown corner '{corner}'")
        if check not in CHECKS:
            raise ReportError(f"{where}: unknown check '{check}'")
        slacks.setdefault((corner, check), []).append(number(slack, where))

    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"{source}: no paths for {', '.join(missing)}")

    return {check: min(min(slacks[corner, check]) for corner in CORNERS) for check in CHECKS}


# ---------------------------------------------------------------------------
# derate
# ---------------------------------------------------------------------------
def check_derate(text, source=FINAL_SDC):
    """Fail unless the timed constraints carry the whole early and late derate."""
    for side, factor in DERATES.items():
        found = re.findall(rf"^set_timing_derate\s+-{side}\s+(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{source}: expected one set_timing_derate -{side} on every delay")
        value = number(found[0], source)
        if not math.isclose(value, factor, abs_tol=1e-6):
            raise ReportError(f"{source}: {side} derate is {value}, not {factor}")


# ---------------------------------------------------------------------------
# routing
# ---------------------------------------------------------------------------
def route_violations(report, metrics, source=ROUTE_REPORT):
    """Detailed-routing violations, counted in the router's report.

    The router leaves an empty report when it ends clean, so its own count in
    the route metrics must agree before the report is taken as read.
    """
    lines = [line.strip() for line in report.splitlines() if line.strip()]
    count = sum(1 for line in lines if line.startswith(VIOLATION_MARK))
    if lines and not count:
        raise ReportError(f"{source}: text without any '{VIOLATION_MARK}' entry")

    try:
        router_count = json.loads(metrics)[ROUTE_METRIC]
    except (ValueError, TypeError, KeyError):
        raise ReportError(f"{ROUTE_METRICS}: no readable {ROUTE_METRIC}") from None
    if isinstance(router_count, bool) or not isinstance(router_count, int) or router_count < 0:
        raise ReportError(f"{ROUTE_METRICS}: {ROUTE_METRIC} is '{router_count}', not a count")
    if router_count != count:
        raise ReportError(f"{source} lists {count} violations, the router counted {router_count}")
    return count


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------
def figures(work):
    reports, results, logs = (folder(work, kind) for kind in ("reports", "results", "logs"))
    slacks = worst_slacks(read_text(reports / SLACK_REPORT))
    check_derate(read_text(results / FINAL_SDC))
    violations = route_violations(read_text(reports / ROUTE_REPORT), read_text(logs / ROUTE_METRICS))
    return {
        "setup_slack_ns": slacks["setup"],
        "hold_slack_ns": slacks["hold"],
        "route_violations": violations,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("work", type=pathlib.Path, help="the flow's WORK_HOME")
    arguments = parser.parse_args(argv)

    try:
        values = figures(arguments.work)
    except ReportError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"route_violations = {values['route_violations']:d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
