#!/usr/bin/env python3
"""Figures of the sequencer's flow run: the router's violations and the worst slack over the corners."""
import argparse
import json
import math
import re
import sys

ROUTE_METRIC = "detailedroute__route__drc_errors"
SLACKS = ("setup_slack", "hold_slack")

# OpenSTA gives about 1e39 ns when no path is constrained, so a slack this large is no slack
LARGEST_SLACK_NS = 1e4

LINE = re.compile(r"^(\w+) = (\S+)$")


class FigureError(Exception):
    pass


def route_violations(path):
    """The detailed router's violation count at the end of routing, from the flow's metrics."""
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise FigureError(f"{path}: not JSON ({error.msg})")
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FigureError(f"{path}: no {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FigureError(f"{path}: {ROUTE_METRIC} is {count!r}, not a count")
    return count


def corner_slacks(path):
    """Setup and hold slack in ns, from the lines that flow/time_corner.tcl writes."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}")
    found = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match or match.group(1) not in SLACKS:
            raise FigureError(f"{path}:{number}: unread line {line.strip()!r}")
        name, text = match.groups()
        if name in found:
            raise FigureError(f"{path}:{number}: {name} twice")
        try:
            value = float(text)
        except ValueError:
            raise FigureError(f"{path}:{number}: {name} is not a number")
        if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
            raise FigureError(f"{path}:{number}: {name} = {text}, no constrained path")
        found[name] = value
    missing = [name for name in SLACKS if name not in found]
    if missing:
        raise FigureError(f"{path}: no {', '.join(missing)}")
    return found


def figures(route_path, corners):
    """The figures as (name, value) pairs; corners is a list of (name, path)."""
    if not corners:
        raise FigureError("no corner given")
    names = [name for name, _ in corners]
    if len(set(names)) != len(names):
        raise FigureError("a corner is given twice")
    slacks = {name: corner_slacks(path) for name, path in corners}
    result = [("route_violations", route_violations(route_path))]
    for slack in SLACKS:
        result.append((f"{slack}_ns", min(slacks[name][slack] for name in names)))
    for slack in SLACKS:
        for name in names:
            result.append((f"{slack}_{name}_ns", slacks[name][slack]))
    return result


def corner_argument(text):
    name, separator, path = text.partition("=")
    if not separator or not re.fullmatch(r"\w+", name) or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=PATH")
    return name, path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True, help="the flow's metrics of detailed routing (5_2_route.json)")
    parser.add_argument("--corner", type=corner_argument, action="append", default=[],
                        help="NAME=PATH of a corner's slack file")
    args = parser.parse_args(argv)
    try:
        result = figures(args.route, args.corner)
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
