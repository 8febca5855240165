#!/usr/bin/env python3
"""Figures of gain_ctrl's routed design, from the flow's reports and one STA log a corner."""
import argparse
import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")
CLOCKS = ("phi1", "phi2")
STA_SLACKS = ("setup_slack_ns", "hold_slack_ns")
CLOCK_SLACKS = tuple(f"{check}_slack_{clock}_ns" for clock in CLOCKS for check in ("setup", "hold"))
STA_COUNTS = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")
ROUTE_DRC = "detailedroute__route__drc_errors"
ANTENNA_NETS = "detailedroute__antenna__violating__nets"
FIGURE_LINE = re.compile(r"^figure (\w+) (\S+)$")


class FiguresError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FiguresError(f"cannot read {path}: {error.strerror}")


def count_value(path, name, word):
    if not re.fullmatch(r"\d+", word):
        raise FiguresError(f"{path}: {name} is not a count ({word})")
    return int(word)


def read_sta(path, corner):
    found = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.startswith("figure"):
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise FiguresError(f"{path} line {number} is not a figure: {line.strip()}")
        name, word = match.groups()
        if name in found:
            raise FiguresError(f"{path}: {name} is given twice")
        found[name] = word
    if found.get("corner") != corner:
        raise FiguresError(f"{path} is not the {corner} corner's log")
    if found.get("end") != "1":
        raise FiguresError(f"{path} ends before its last figure")
    missing = [name for name in STA_SLACKS + CLOCK_SLACKS + STA_COUNTS + ("unconstrained_endpoints",)
               if name not in found]
    if missing:
        raise FiguresError(f"{path} lacks {', '.join(missing)}")
    unconstrained = count_value(path, "unconstrained_endpoints", found["unconstrained_endpoints"])
    if unconstrained:
        raise FiguresError(f"{path}: {unconstrained} endpoints are not timed, so the slack does not cover them")
    figures = {}
    for name in STA_SLACKS + CLOCK_SLACKS:
        try:
            value = float(found[name])
        except ValueError:
            raise FiguresError(f"{path}: {name} is not a number ({found[name]})")
        # OpenSTA gives an infinite slack where no path is constrained
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FiguresError(f"{path}: {name} is {found[name]}, so no path was timed")
        figures[name] = value
    # a worst slack that no clock's group holds comes from a path outside them
    for check in ("setup", "hold"):
        worst = min(figures[f"{check}_slack_{clock}_ns"] for clock in CLOCKS)
        if abs(figures[f"{check}_slack_ns"] - worst) > 1e-4:
            raise FiguresError(f"{path}: worst {check} slack {figures[f'{check}_slack_ns']} is not "
                               f"the worst of its clocks ({worst})")
    for name in STA_COUNTS:
        figures[name] = count_value(path, name, found[name])
    return figures


def read_route(path):
    pairs = []

    def keep_pairs(items):
        pairs.extend(items)
        return dict(items)

    try:
        json.loads(read_text(path), object_pairs_hook=keep_pairs)
    except json.JSONDecodeError as error:
        raise FiguresError(f"{path} is not JSON: {error.msg}")
    values = {}
    # the router's antenna check runs more than once and each run adds its keys again, so the
    # last entry is the routed design's
    for key, value in pairs:
        values[key] = value
    counts = {}
    for key in (ROUTE_DRC, ANTENNA_NETS):
        if key not in values:
            raise FiguresError(f"{path} lacks {key}")
        value = values[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FiguresError(f"{path}: {key} is not a count ({value!r})")
        counts[key] = value
    return counts[ROUTE_DRC], counts[ANTENNA_NETS]


def read_klayout(path):
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise FiguresError(f"{path} is not a report database: {error}")
    if root.tag != "report-database":
        raise FiguresError(f"{path} is not a report database")
    if root.find("categories/category") is None:
        raise FiguresError(f"{path} holds no rules")
    items = root.find("items")
    if items is None:
        raise FiguresError(f"{path} has no item list")
    return len(items.findall("item"))


def figures(sta_paths, route_path, klayout_path):
    by_corner = {corner: read_sta(sta_paths[corner], corner) for corner in CORNERS}
    route_drc, antenna_nets = read_route(route_path)
    klayout_drc = read_klayout(klayout_path)
    electrical = sum(by_corner[corner][name] for corner in CORNERS for name in STA_COUNTS)
    result = {}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = by_corner[corner]["setup_slack_ns"]
        result[f"hold_slack_{corner}_ns"] = by_corner[corner]["hold_slack_ns"]
    result["slack_ns"] = min(result.values())
    result["violations"] = route_drc + antenna_nets + klayout_drc + electrical
    breakdown = (f"route DRC {route_drc}, antenna nets {antenna_nets}, KLayout DRC {klayout_drc}, "
                 f"slew, capacitance and fanout {electrical}")
    by_clock = ", ".join(f"{check} {clock} {corner} {by_corner[corner][f'{check}_slack_{clock}_ns']:.4f}"
                         for check in ("setup", "hold") for clock in CLOCKS for corner in CORNERS)
    return result, breakdown, by_clock


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slow", required=True, help="STA log of the slow corner")
    parser.add_argument("--fast", required=True, help="STA log of the fast corner")
    parser.add_argument("--route", required=True, help="metrics JSON of detailed routing")
    parser.add_argument("--drc", required=True, help="KLayout report database of the GDS")
    args = parser.parse_args(argv)
    try:
        result, breakdown, by_clock = figures({"slow": args.slow, "fast": args.fast}, args.route, args.drc)
    except FiguresError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name in ("slack_ns", "setup_slack_slow_ns", "setup_slack_fast_ns",
                 "hold_slack_slow_ns", "hold_slack_fast_ns"):
        print(f"{name} = {result[name]:.4f}")
    print(f"violations = {result['violations']}")
    print(f"flow_figures: violations are {breakdown}", file=sys.stderr)
    print(f"flow_figures: slack by clock in ns, {by_clock}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
