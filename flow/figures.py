"""wakdet_cal flow figures"""

import argparse
import json
import math
import re
import sys

TIMING_KEYS = ("unannotated_drivers", "constraint_problems", "setup_slack_ns", "hold_slack_ns")
TIMING_LINE = re.compile(r"^wakdet (\S+) (\S+) (\S+)$")
ROUTE_METRIC = "detailedroute__route__drc_errors"


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


def parse_timing(text, source="timing report"):
    """Return the corner and its values from one corner's report."""
    corner = None
    values = {}
    for line in text.splitlines():
        if not line.startswith("wakdet "):
            continue
        match = TIMING_LINE.match(line.strip())
        if not match:
            raise ReportError(f"{source}: unreadable line {line!r}")
        name, key, word = match.groups()
        if key not in TIMING_KEYS:
            raise ReportError(f"{source}: unknown figure {key!r}")
        if corner is not None and name != corner:
            raise ReportError(f"{source}: corners {corner} and {name} in one report")
        if key in values:
            raise ReportError(f"{source}: {key} printed twice")
        corner = name
        try:
            value = float(word)
        except ValueError as error:
            raise ReportError(f"{source}: {key} is {word!r}, not a number") from error
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ReportError(f"{source}: {key} is {word}, so no path was timed")
        values[key] = value

    # require every figure, full annotation and clean constraints
    missing = [key for key in TIMING_KEYS if key not in values]
    if missing:
        raise ReportError(f"{source}: no {', '.join(missing)}")
    if values["unannotated_drivers"] != 0:
        raise ReportError(f"{source}: {values['unannotated_drivers']:g} loaded nets have no parasitics")
    if values["constraint_problems"] != 0:
        raise ReportError(f"{source}: check_setup reports {values['constraint_problems']:g} lines")
    return corner, values


def count_drc(text):
    """Count the violations in detailed routing's DRC report."""
    return sum(1 for line in text.splitlines() if line.lstrip().startswith("violation type:"))


def parse_route(metrics_text, drc_text, source="route metrics"):
    """Return the detailed-route violations, which the metrics and the report must agree on."""
    try:
        metrics = json.loads(metrics_text)
    except ValueError as error:
        raise ReportError(f"{source}: not JSON ({error})") from error
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise ReportError(f"{source}: no {ROUTE_METRIC}")
    violations = metrics[ROUTE_METRIC]
    if isinstance(violations, bool) or not isinstance(violations, int) or violations < 0:
        raise ReportError(f"{source}: {ROUTE_METRIC} is {violations!r}")
    listed = count_drc(drc_text)
    if listed != violations:
        raise ReportError(f"{source}: {violations} violations, but the DRC report lists {listed}")
    return violations


def figures(timing_texts, metrics_text, drc_text):
    """Return the worst slacks over the corners and the route violations."""
    corners = {}
    for source, text in timing_texts:
        corner, values = parse_timing(text, source)
        if corner in corners:
            raise ReportError(f"{source}: corner {corner} timed twice")
        corners[corner] = values
    if not corners:
        raise ReportError("no timing report")
    return {
        "setup_slack_ns": min(values["setup_slack_ns"] for values in corners.values()),
        "hold_slack_ns": min(values["hold_slack_ns"] for values in corners.values()),
        "route_violations": parse_route(metrics_text, drc_text),
    }, corners


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the flow's slack and route figures.")
    parser.add_argument("--route-metrics", required=True, help="detailed route's metrics JSON")
    parser.add_argument("--route-drc", required=True, help="detailed route's DRC report")
    parser.add_argument("timing", nargs="+", help="one report for each corner")
    options = parser.parse_args(argv)

    try:
        timing_texts = [(path, read_text(path)) for path in options.timing]
        result, corners = figures(timing_texts, read_text(options.route_metrics), read_text(options.route_drc))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # print each corner, then the figures
    for corner, values in corners.items():
        print(f"flow: {corner} corner setup slack {values['setup_slack_ns']:.4f} ns, "
              f"hold slack {values['hold_slack_ns']:.4f} ns")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"route_violations = {result['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
