#!/usr/bin/env python3
import argparse
import math
import re
import sys

# A worst slack beyond this is OpenSTA's infinity: nothing was timed.
UNTIMED_NS = 1e20

STA_KEYS = ("setup_slack_ns", "hold_slack_ns", "unrouted_nets")
VIOLATION_DETAIL = re.compile(r"\t(srcs: .*|bbox = \(.*\) - \(.*\) on Layer \S+|comment: .*)")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class FlowError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def route_violations(report_path, log_path):
    """Violations in the detailed router's report, checked against the last count in its log."""
    count = 0
    for number, line in enumerate(read(report_path).splitlines(), 1):
        if line.startswith("violation type: ") and line[16:].strip():
            count += 1
        elif count and VIOLATION_DETAIL.fullmatch(line):
            continue
        else:
            raise FlowError(f"{report_path}:{number}: cannot read {line!r}")

    counts = ROUTE_COUNT.findall(read(log_path))
    if not counts:
        raise FlowError(f"{log_path}: no final violation count of the detailed router")
    if int(counts[-1]) != count:
        raise FlowError(f"{report_path} lists {count} violations, {log_path} counts {counts[-1]}")
    return count


def corner_figures(path):
    """Worst setup and hold slack and unrouted nets from one corner's timing log."""
    found = {}
    for line in read(path).splitlines():
        words = line.split()
        if not words or words[0] not in STA_KEYS:
            continue
        if len(words) != 2:
            raise FlowError(f"{path}: cannot read {line!r}")
        if words[0] in found:
            raise FlowError(f"{path}: {words[0]} given twice")
        try:
            number = float(words[1]) if words[0].endswith("_ns") else int(words[1])
        except ValueError:
            raise FlowError(f"{path}: cannot read {line!r}")
        if not math.isfinite(number) or abs(number) >= UNTIMED_NS:
            raise FlowError(f"{path}: {words[0]} is {words[1]}, so nothing was timed")
        if words[0] == "unrouted_nets" and number < 0:
            raise FlowError(f"{path}: cannot read {line!r}")
        found[words[0]] = number
    missing = [key for key in STA_KEYS if key not in found]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    return found


def main():
    parser = argparse.ArgumentParser(description="Slack and routing figures of the routed logic")
    parser.add_argument("--drc", required=True, help="detailed router's violation report")
    parser.add_argument("--route-log", required=True, help="detailed router's log")
    parser.add_argument("--slow", required=True, help="timing log at the slow corner")
    parser.add_argument("--fast", required=True, help="timing log at the fast corner")
    args = parser.parse_args()

    try:
        violations = route_violations(args.drc, args.route_log)
        slow = corner_figures(args.slow)
        fast = corner_figures(args.fast)
        if slow["unrouted_nets"] != fast["unrouted_nets"]:
            raise FlowError("the two timing runs count different unrouted nets on one layout")
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    print(f"slack_slow_ns = {min(slow['setup_slack_ns'], slow['hold_slack_ns']):.4f}")
    print(f"slack_fast_ns = {min(fast['setup_slack_ns'], fast['hold_slack_ns']):.4f}")
    print(f"route_violations = {violations + slow['unrouted_nets']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
