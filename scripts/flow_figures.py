"""Figures of the sequencer's OpenROAD run, read from the flow's own reports."""

import argparse
import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


NUMBER = r"-?\d+(?:\.\d+)?"

DRC_TYPE = re.compile(r"violation type: \S.*")
DRC_SOURCES = re.compile(r"\tsrcs:( \S+)*")
DRC_BOX = re.compile(rf"\tbbox = \({NUMBER}, {NUMBER}\) - \({NUMBER}, {NUMBER}\) on Layer \S+")

ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")

ELECTRICAL = {
    "max slew": re.compile(r"max slew violation count (\d+)"),
    "max capacitance": re.compile(r"max cap violation count (\d+)"),
    "max fanout": re.compile(r"max fanout violation count (\d+)"),
}

GROUP = re.compile(r"(max_delay/setup|min_delay/hold) group \S.*")
END_ROW = re.compile(rf"\S+(?: \(\S+\))?\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)")
END_HEADINGS = (
    re.compile(r"Required\s+Actual"),
    re.compile(r"Endpoint\s+Delay\s+Delay\s+Slack"),
    re.compile(r"-+"),
)


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def route_drc_count(text):
    """Counts the entries of detailed_route's -output_drc report (empty when clean)."""
    count = 0
    expected = DRC_TYPE
    for number, line in enumerate(text.splitlines(), 1):
        if expected is DRC_TYPE and DRC_TYPE.fullmatch(line):
            count += 1
            expected = DRC_SOURCES
        elif expected is DRC_SOURCES and DRC_SOURCES.fullmatch(line):
            expected = DRC_BOX
        elif expected is DRC_BOX and DRC_BOX.fullmatch(line):
            expected = DRC_TYPE
        else:
            raise ReportError(f"route DRC report, line {number} not understood: {line!r}")
    if expected is not DRC_TYPE:
        raise ReportError("route DRC report ends inside an entry")
    return count


def route_log_count(text):
    """Violations left by the last pass of the detailed router, as its log gives them."""
    counts = ROUTE_VIOLATIONS.findall(text)
    if not counts:
        raise ReportError("route log has no detailed-route violation count")
    return int(counts[-1])


def antenna_count(text):
    """Violating nets from the last check_antennas of the detailed-route step."""
    counts = ANTENNA_NETS.findall(text)
    if not counts:
        raise ReportError("route log has no antenna check")
    return int(counts[-1])


def electrical_count(text):
    """Sum of the max slew, capacitance and fanout violations of the final report."""
    total = 0
    for name, pattern in ELECTRICAL.items():
        counts = pattern.findall(text)
        if len(counts) != 1:
            raise ReportError(f"final report has {len(counts)} {name} violation counts, not one")
        total += int(counts[0])
    return total


def worst_slacks(text):
    """Worst setup and hold slack of a report_checks -format end report."""
    worst = {"max_delay/setup": None, "min_delay/hold": None}
    check = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or any(heading.fullmatch(line) for heading in END_HEADINGS):
            continue
        group = GROUP.fullmatch(line)
        if group:
            check = group.group(1)
            continue
        row = END_ROW.fullmatch(line)
        if row is None or check is None:
            raise ReportError(f"slack report, line {number} not understood: {line!r}")
        required, actual, slack = (float(row.group(index)) for index in (1, 2, 3))
        margin = required - actual if check == "max_delay/setup" else actual - required
        if abs(margin - slack) > 1e-3:
            raise ReportError(f"slack report, line {number}: slack {slack} does not follow from its delays")
        if (row.group(4) == "MET") != (slack >= 0) and slack != 0:
            raise ReportError(f"slack report, line {number}: {slack} marked {row.group(4)}")
        if worst[check] is None or slack < worst[check]:
            worst[check] = slack
    for check, slack in worst.items():
        if slack is None:
            raise ReportError(f"slack report has no {check} path")
    return worst["max_delay/setup"], worst["min_delay/hold"]


def corner_slack(text):
    return min(worst_slacks(text))


def figures(drc, route_log, finish, slow, fast):
    # An empty DRC report means a clean route only if the router's log agrees
    route_drc = route_drc_count(read(drc))
    log = read(route_log)
    if route_log_count(log) != route_drc:
        raise ReportError(f"route DRC report lists {route_drc} violations, "
                          f"the route log {route_log_count(log)}")
    violations = route_drc + antenna_count(log) + electrical_count(read(finish))
    return {
        "violations": violations,
        "slack_slow_ns": corner_slack(read(slow)),
        "slack_fast_ns": corner_slack(read(fast)),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True, help="detailed_route -output_drc report")
    parser.add_argument("--route-log", required=True, help="log of the detailed-route step")
    parser.add_argument("--finish", required=True, help="final report of the flow")
    parser.add_argument("--slow", required=True, help="final slack report at the slow corner")
    parser.add_argument("--fast", required=True, help="final slack report at the fast corner")
    arguments = parser.parse_args()
    try:
        values = figures(arguments.drc, arguments.route_log, arguments.finish,
                         arguments.slow, arguments.fast)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"violations = {values['violations']}")
    print(f"slack_slow_ns = {values['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {values['slack_fast_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
