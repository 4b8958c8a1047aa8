"""Figures of the flow bench, from the router's metrics and the timing log of each corner."""

import json
import math
import re
import sys
from pathlib import Path

LINE = re.compile(r"^figure (\w+) (\S+)$", re.M)
TIMING = ("setup_ns", "hold_ns", "slew_violations", "capacitance_violations")

# Slacks beyond this mean that no path was timed.
LARGEST_SLACK_NS = 1e6


class Unreadable(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise Unreadable(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
        raise Unreadable(f"{what} is {text}, so nothing was timed")
    return value


def corner_timing(path):
    """{name: value} of one corner's timing log; the log must have run to its end."""
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"{path} is missing")
    found = dict(LINE.findall(path.read_text(errors="replace")))
    if found.get("end") != "1":
        raise Unreadable(f"{path} stops before its figures end")
    missing = [name for name in TIMING if name not in found]
    if missing:
        raise Unreadable(f"{path} has no {', '.join(missing)}")
    timing = {name: number(found[name], f"{name} in {path}") for name in TIMING}
    for name in ("slew_violations", "capacitance_violations"):
        if not timing[name].is_integer() or timing[name] < 0:
            raise Unreadable(f"{name} in {path} is not a count: {found[name]}")
        timing[name] = int(timing[name])
    return timing


def route_counts(path):
    """Final violation count of the detailed router, and antenna nets and pins from its closing check."""
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise Unreadable(f"{path} is not JSON: {error}") from None
    keys = {
        "route_violations": "detailedroute__route__drc_errors",
        "antenna_nets": "detailedroute__antenna__violating__nets",
        "antenna_pins": "detailedroute__antenna__violating__pins",
    }
    counts = {}
    for name, key in keys.items():
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise Unreadable(f"{path} has no count {key} (found {value!r})")
        counts[name] = value
    return counts


def figures(route_metrics, timing_logs):
    """The bench's figures: router counts, then the worst of each timing figure over the corners."""
    if not timing_logs:
        raise Unreadable("no timing log was given")
    result = route_counts(route_metrics)
    corners = {Path(log).stem: corner_timing(log) for log in timing_logs}
    worst = {"setup_ns": min, "hold_ns": min, "slew_violations": max, "capacitance_violations": max}
    for name, pick in worst.items():
        result[name] = pick(timing[name] for timing in corners.values())
    result["setup_slack_ns"] = result.pop("setup_ns")
    result["hold_slack_ns"] = result.pop("hold_ns")
    result["worst_setup_corner"] = min(corners, key=lambda corner: corners[corner]["setup_ns"])
    result["worst_hold_corner"] = min(corners, key=lambda corner: corners[corner]["hold_ns"])
    return result


def main(arguments):
    if len(arguments) < 2:
        print("usage: figures.py ROUTE_METRICS_JSON TIMING_LOG...", file=sys.stderr)
        return 2
    try:
        found = figures(arguments[0], arguments[1:])
    except Unreadable as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if name.startswith("worst_"):
            print(f"{name.replace('_', ' ')}: {value}")
        elif isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
