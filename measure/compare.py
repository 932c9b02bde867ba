"""Compare bench figures"""
import sys

from measure import MeasureError, wave
from measure.bench import bus, count_check, differential, load, logic_timing, report

BAND_READ_DELAY = 30e-9
RAW_NAME = "compare.raw"

# the bit that the first search step decides
FIRST_BIT = 3


def step(plot, bit=FIRST_BIT):
    """The first search step of one run: the logic's count, the tank's cycles, target and decision.

    The band lines are read 30 ns after the count returns, which is after the logic's next
    reference edge has put the decided code out.
    """
    t = plot["time"]
    threshold, t_en = logic_timing(plot)
    tank = differential(plot, "x1.xa.tp", "x1.xa.tn")
    count, cycles, when = count_check(plot, tank, t_en, threshold)
    if when + BAND_READ_DELAY > t[-1]:
        raise MeasureError("the run ends before the band lines show the decision")
    target = wave.bus_value(t, bus(plot, "t", 12), when, threshold)
    band = wave.bus_value(t, bus(plot, "b", 4), when + BAND_READ_DELAY, threshold)
    kept = bool(band >> bit & 1)
    return count, cycles, target, band, kept


def judge(steps):
    """Check each step's decision against its tank count, and that one keeps and one drops.

    steps holds (tank count, target, bit kept by the logic) for each step, in any order.
    """
    if len(steps) < 2:
        raise MeasureError("the bench needs two search steps")
    expected = [cycles >= target for cycles, target, _kept in steps]
    matched = all(kept == want for (_cycles, _target, kept), want in zip(steps, expected))
    both_ways = any(expected) and not all(expected)
    margin = min(abs(cycles - target) for cycles, target, _kept in steps)
    return int(matched and both_ways), margin


def figures(found):
    """The bench's figures from each run's (count, tank cycles, target, kept).

    count_error is the worst count of all runs against its tank's cycles.
    """
    if not found:
        raise MeasureError("no search step to judge")
    decision, margin = judge([(cycles, target, kept) for _count, cycles, target, kept in found])
    return {
        "count_error": max(abs(count - cycles) for count, cycles, _target, _kept in found),
        "decision_ok": decision,
        "target_margin_counts": margin,
    }


def measure(paths):
    """Read each run's raw file, print its step and return the figures."""
    found = []
    for name, path in paths:
        count, cycles, target, band, kept = step(load(*path))
        print(f"compare: {name}: count {count} against {cycles:.2f} tank cycles / 16, "
              f"target {target}, band after {band:04b}, bit {FIRST_BIT} "
              f"{'kept' if kept else 'dropped'}")
        found.append((count, cycles, target, kept))
    return figures(found)


def main(argv):
    """Figures from run folders given on the command line, each holding compare.raw."""
    if len(argv) < 2:
        print("usage: python3 -m measure.compare FOLDER FOLDER", file=sys.stderr)
        return 2
    try:
        report("compare", measure([(folder, (folder, RAW_NAME)) for folder in argv]))
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
