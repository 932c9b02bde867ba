"""Flow report figures"""
import math
import os
import re
import sys

from measure import MeasureError
from measure.bench import report

CORNERS = ("slow", "fast")
RESULTS = os.path.join("results", "ihp-sg13g2", "band_cal", "base")
ROUTE_LOG = os.path.join("logs", "ihp-sg13g2", "band_cal", "base", "5_2_route.log")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK_LINE = re.compile(r"^worst slack (max|min)\s+(\S+)\s*$")
VIOLATIONS_LINE = re.compile(r"Number of violations = (\S+?)\.?\s*$")
ROUTE_DONE = "Complete detail routing"


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error


def number(text, what):
    """A finite number, or an error naming what it was meant to be."""
    if not re.fullmatch(NUMBER, text):
        raise MeasureError(f"{what} is not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise MeasureError(f"{what} is not finite: {text!r}")
    return value


def check_corner(text, corner):
    """The report's first line names the corner it was timed at."""
    first = text.splitlines()[0].strip() if text.strip() else ""
    if first != f"corner {corner}":
        raise MeasureError(f"the {corner} report begins with {first!r}, not 'corner {corner}'")


def worst_slack(text, kind):
    """Worst slack of one report, kind 'max' for setup or 'min' for hold, in ns."""
    found = []
    for line in text.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise MeasureError(f"garbled slack line: {line!r}")
        if match.group(1) == kind:
            found.append(number(match.group(2), f"worst slack {kind}"))
    if len(found) != 1:
        raise MeasureError(f"expected one 'worst slack {kind}' line, found {len(found)}")
    return found[0]


def corner_slacks(reports):
    """Worst setup and hold slack over the corners, from {corner: report text}."""
    setup = []
    hold = []
    for corner in CORNERS:
        if corner not in reports:
            raise MeasureError(f"no report for the {corner} corner")
        check_corner(reports[corner], corner)
        setup.append(worst_slack(reports[corner], "max"))
        hold.append(worst_slack(reports[corner], "min"))
    return min(setup), min(hold)


def route_violations(text):
    """Violations left by the detailed router's last iteration."""
    counts = []
    for line in text.splitlines():
        if "Number of violations" in line:
            match = VIOLATIONS_LINE.search(line)
            if not match:
                raise MeasureError(f"garbled violations line: {line!r}")
            value = number(match.group(1), "violation count")
            if value < 0 or value != int(value):
                raise MeasureError(f"violation count is not a count: {match.group(1)!r}")
            counts.append(int(value))
    if ROUTE_DONE not in text:
        raise MeasureError("the detailed router did not complete")
    if not counts:
        raise MeasureError("the route log has no violation count")
    return counts[-1]


def total_power_mw(text):
    """Total power of an OpenSTA report_power, in mW."""
    totals = [line for line in text.splitlines() if line.split()[:1] == ["Total"]]
    if len(totals) != 1:
        raise MeasureError(f"expected one 'Total' line in the power report, found {len(totals)}")
    fields = totals[0].split()
    if len(fields) < 5:
        raise MeasureError(f"garbled power line: {totals[0]!r}")
    watts = number(fields[4], "total power")
    if watts <= 0:
        raise MeasureError(f"total power is not positive: {fields[4]!r}")
    return watts * 1e3


def figures(work):
    """The bench's figures from a run folder of flow/run.sh.

    setup_slack_ns and hold_slack_ns are the worst of the slow and fast corners, each timed in a
    session of its own with the 5% derate. route_violations is the detailed router's final count
    and power_typ_mw the total power at typical.
    """
    sta = os.path.join(work, "sta")
    if not os.path.isfile(os.path.join(sta, "done")):
        raise MeasureError(f"{work} holds no finished flow run")
    reports = {corner: read(os.path.join(sta, f"{corner}.rpt")) for corner in CORNERS}
    setup, hold = corner_slacks(reports)
    for corner in CORNERS:
        print(f"flow: {corner} setup {worst_slack(reports[corner], 'max'):.4f} ns, "
              f"hold {worst_slack(reports[corner], 'min'):.4f} ns")
    typical = read(os.path.join(sta, "typ.rpt"))
    check_corner(typical, "typ")
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": route_violations(read(os.path.join(work, ROUTE_LOG))),
        "power_typ_mw": total_power_mw(typical),
    }


def main(argv):
    """Print the figures of a flow run, as python3 -m measure.flow [build/flow]."""
    work = argv[1] if len(argv) > 1 else os.path.join("build", "flow")
    try:
        found = figures(work)
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    report("flow", found)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
