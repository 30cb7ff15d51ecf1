"""Routed figures of the sequencer flow from its own timing and DRC reports."""
import argparse
import math
import re
import sys

CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WORST_SLACK = re.compile(rf"^worst slack (max|min) ({NUMBER})$")
DRC_LINE = re.compile(r"^(violation type: .+|\tsrcs: .*|\tbbox = \(.+\) - \(.+\) on Layer \S+)$")
MARKERS = re.compile(r"^check_drc markers (\d+)$")

# OpenSTA reports an unconstrained design as a huge slack
LARGEST_SLACK_NS = 1e6


class FigureError(ValueError):
    pass


def corner_slacks(text, corner):
    """Setup and hold worst slack (ns) of one corner's report_worst_slack lines."""
    names = [line.split()[1] for line in text.splitlines() if line.startswith("corner ")]
    if names != [corner]:
        raise FigureError(f"report names corners {names}, expected {corner}")
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = WORST_SLACK.match(line.strip())
        if not match:
            raise FigureError(f"unparsed slack line at {corner}: {line!r}")
        kind, value = match.group(1), float(match.group(2))
        if kind in slacks:
            raise FigureError(f"two {kind} slack lines at {corner}")
        if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
            raise FigureError(f"{kind} slack {value} at {corner} has no constrained path")
        slacks[kind] = value
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FigureError(f"no {kind} slack line at {corner}")
    return slacks["max"], slacks["min"]


def worst_slacks(reports):
    """Worse setup and hold slack over the slow and fast reports, by corner name."""
    missing = [corner for corner in CORNERS if corner not in reports]
    if missing:
        raise FigureError(f"no timing report for {missing}")
    pairs = [corner_slacks(reports[corner], corner) for corner in CORNERS]
    return min(setup for setup, _ in pairs), min(hold for _, hold in pairs)


def route_violations(summary, drc):
    """Violation count of check_drc, its marker count checked against its report."""
    counts = [MARKERS.match(line.strip()) for line in summary.splitlines() if line.strip()]
    if len(counts) != 1 or counts[0] is None:
        raise FigureError(f"route check summary is not one marker line: {summary!r}")
    markers = int(counts[0].group(1))
    entries = 0
    for line in drc.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        if not DRC_LINE.match(line):
            raise FigureError(f"unparsed DRC report line: {line!r}")
        entries += line.startswith("violation type: ")
    if entries != markers:
        raise FigureError(f"DRC report lists {entries} violations, check_drc marked {markers}")
    return markers


def read(path):
    with open(path) as handle:
        return handle.read()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    parser.add_argument("--route", required=True)
    parser.add_argument("--drc", required=True)
    args = parser.parse_args(argv)

    violations = route_violations(read(args.route), read(args.drc))
    setup, hold = worst_slacks({"slow": read(args.slow), "fast": read(args.fast)})
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FigureError, OSError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        sys.exit(1)
