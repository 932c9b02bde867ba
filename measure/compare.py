"""Compare bench figures"""
import sys

from measure import MeasureError, wave
from measure.bench import bus, count_check, differential, load, logic_timing, main, report

BAND_READ_DELAY = 30e-9


def judge(steps):
    """Check each step's decision against its tank count, and that one keeps and one drops.

    steps holds (tank count, target, bit kept by the logic) for each step in order.
    """
    if len(steps) < 2:
        raise MeasureError("the bench needs two search steps")
    expected = [cycles >= target for cycles, target, _kept in steps]
    matched = all(kept == want for (_cycles, _target, kept), want in zip(steps, expected))
    both_ways = any(expected) and not all(expected)
    margin = min(abs(cycles - target) for cycles, target, _kept in steps)
    return int(matched and both_ways), margin


def measure(folder):
    plot = load(folder, "compare.raw")
    t = plot["time"]
    threshold, t_en = logic_timing(plot)
    tank = differential(plot, "x1.xa.tp", "x1.xa.tn")

    steps = []
    errors = []
    after = t_en
    for step, bit in ((1, 3), (2, 2)):
        count, cycles, when = count_check(plot, tank, after, threshold)
        target = wave.bus_value(t, bus(plot, "t", 12), when, threshold)
        band = wave.bus_value(t, bus(plot, "b", 4), min(when + BAND_READ_DELAY, t[-1]), threshold)
        kept = bool(band >> bit & 1)
        print(f"compare: step {step} count {count} against {cycles:.2f} tank cycles / 16, "
              f"target {target}, band after {band:04b}, bit {'kept' if kept else 'dropped'}")
        steps.append((cycles, target, kept))
        errors.append(abs(count - cycles))
        after = when + 1e-9
    decision, margin = judge(steps)
    report("compare", {
        "count_error": max(errors),
        "decision_ok": decision,
        "target_margin_counts": margin,
    })


if __name__ == "__main__":
    sys.exit(main(measure))
