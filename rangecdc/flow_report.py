# ----------------------------------------------------------------------------
# flow_report.py  slack and routing figures of the SAR logic flow
# ----------------------------------------------------------------------------
"""Reads the OpenROAD flow's reports of the routed SAR logic.

The slack report holds OpenSTA's worst path of every path group for each
corner, setup (max) and hold (min), timed on the extracted parasitics. The
routing count is the last count of the detailed router's log, and the
router's own DRC report must list exactly as many violations.
"""
import argparse
import re
import sys

SLACK_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
REQUIRED_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+data required time\s*$")
ARRIVAL_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")
PATH_TYPE = re.compile(r"^Path Type: (min|max)\s*$")
PATH_GROUP = re.compile(r"^Path Group: (\S+)\s*$")
CORNER = re.compile(r"^Corner: (\S+)\s*$")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
DRC_ENTRY = re.compile(r"^violation type: \S")
DRC_BOX = re.compile(r"^\s+bbox = \(.*\) on Layer \S+\s*$")
# The report prints four decimals, and OpenSTA keeps times in single
# precision, so near 80 us its own sum is good only to a few ps.
ROUNDING = 3e-4
SINGLE_PRECISION = 2.4e-7
LAST_DIGIT = 1e-4


class FlowReportError(ValueError):
    pass


def path_blocks(text):
    """Lines of every path in a report_checks listing."""
    blocks = []
    for line in text.splitlines():
        if line.startswith("Startpoint:"):
            blocks.append([])
        if blocks:
            blocks[-1].append(line)
    return blocks


def path_slack(lines):
    """Corner, path type, path group and slack of one path, checked against
    its own required and arrival times."""
    corner = path_type = group = slack = None
    required = arrival = None
    for line in lines:
        if match := PATH_TYPE.match(line):
            path_type = match.group(1)
        elif match := PATH_GROUP.match(line):
            group = match.group(1)
        elif match := CORNER.match(line):
            corner = match.group(1)
        elif match := REQUIRED_LINE.match(line):
            required = float(match.group(1))
        elif match := ARRIVAL_LINE.match(line):
            arrival = float(match.group(1))
        elif match := SLACK_LINE.match(line):
            text, verdict = match.groups()
            slack = float(text)
    start = lines[0].strip()
    if None in (corner, path_type, group, slack, required, arrival):
        raise FlowReportError(f"incomplete path ({start})")
    if text.startswith("-") != (verdict == "VIOLATED"):
        raise FlowReportError(f"slack {text} marked {verdict} ({start})")

    # The closing sum lists the arrival time negated.
    expected = required + arrival if path_type == "max" else -(required + arrival)
    tolerance = ROUNDING + SINGLE_PRECISION * (abs(required) + abs(arrival))
    if abs(expected - slack) > tolerance:
        raise FlowReportError(f"slack {text} against {expected:.4f} from its "
                              f"required and arrival times ({start})")

    # A violation that rounds to -0.0000 is taken as half a printed digit
    # below zero, so that it can never read as met.
    if verdict == "VIOLATED" and slack == 0:
        slack = -LAST_DIGIT / 2
    return corner, path_type, group, slack


def corner_slacks(text, corners):
    """Worst setup and hold slack of each corner, in ns.

    Every corner must report the same path groups for setup and hold, so a
    report cut short after a whole path is still caught.
    """
    worst = {}
    groups = {}
    for lines in path_blocks(text):
        corner, path_type, group, slack = path_slack(lines)
        key = (corner, path_type)
        worst[key] = min(slack, worst.get(key, slack))
        groups.setdefault(key, set()).add(group)
    result = {}
    for corner in corners:
        for path_type in ("max", "min"):
            if (corner, path_type) not in worst:
                raise FlowReportError(f"no {path_type} path at corner {corner}")
        result[corner] = (worst[(corner, "max")], worst[(corner, "min")])
    reference = groups[(corners[0], "max")]
    for (corner, path_type), names in groups.items():
        if names != reference:
            raise FlowReportError(f"{path_type} paths at corner {corner} cover "
                                  f"groups {sorted(names)}, expected "
                                  f"{sorted(reference)}")
    unknown = {corner for corner, _ in worst} - set(corners)
    if unknown:
        raise FlowReportError(f"paths at unlisted corners {sorted(unknown)}")
    return result


def worst_slacks(slacks):
    """Worst setup and hold slack over the corners, in ns."""
    setup = min(setup for setup, _ in slacks.values())
    hold = min(hold for _, hold in slacks.values())
    return setup, hold


def route_violations(log_text, drc_text):
    """Violations left after detailed routing.

    The log's count after the last completed routing is checked against the
    entries of the DRC report, which is empty when routing is clean.
    """
    count = None
    done = None
    for line in log_text.splitlines():
        if match := VIOLATIONS.match(line):
            count = int(match.group(1))
        elif line.strip() == ROUTE_DONE:
            done = count
    if done is None:
        raise FlowReportError("the route log has no completed detailed routing")

    lines = drc_text.splitlines()
    entries = sum(1 for line in lines if DRC_ENTRY.match(line))
    boxes = sum(1 for line in lines if DRC_BOX.match(line))
    if entries != boxes:
        raise FlowReportError(f"DRC report has {entries} entries and {boxes} "
                              f"boxes")
    if entries != done:
        raise FlowReportError(f"route log counts {done} violations, DRC "
                              f"report lists {entries}")
    return done


def read(path):
    with open(path) as handle:
        return handle.read()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slack", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    args = parser.parse_args(argv)
    try:
        slacks = corner_slacks(read(args.slack), args.corners)
        setup, hold = worst_slacks(slacks)
        violations = route_violations(read(args.route_log), read(args.drc))
    except (FlowReportError, OSError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for corner in args.corners:
        print(f"setup_slack_{corner}_ns = {slacks[corner][0]:.5f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner][1]:.5f}")
    print(f"setup_slack_ns = {setup:.5f}")
    print(f"hold_slack_ns = {hold:.5f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
