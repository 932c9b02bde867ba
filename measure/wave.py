"""Oscillator waveform measurements"""
import numpy as np

from measure import MeasureError


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and signal must be equal one-dimensional arrays")
    if not np.all(np.isfinite(v)) or not np.all(np.isfinite(t)):
        raise MeasureError("signal holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def crossings(t, v, level=0.0, rising=True):
    """Interpolated times at which v crosses level in one direction."""
    t, v = _check(t, v)
    above = v >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    share = (level - v0) / (v1 - v0)
    return t[index] + share * (t[index + 1] - t[index])


def frequency(t, v, start=None, stop=None, level=0.0):
    """Mean frequency from rising crossings between start and stop."""
    edges = crossings(t, v, level)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 3:
        raise MeasureError("fewer than three rising crossings to time a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def cycles_between(t, v, start, stop, level=0.0):
    """Cycles of v between two times, with the partial cycles at each end."""
    if stop <= start:
        raise MeasureError("window closes before it opens")
    edges = crossings(t, v, level)
    return _phase(edges, stop) - _phase(edges, start)


def _phase(edges, when):
    after = np.searchsorted(edges, when)
    if after == 0 or after >= edges.size:
        raise MeasureError("window reaches past the oscillating part of the record")
    return after - 1 + (when - edges[after - 1]) / (edges[after] - edges[after - 1])


def envelope(t, v, level=0.0):
    """Half the peak-to-peak of each cycle, at the cycle's middle."""
    t, v = _check(t, v)
    edges = crossings(t, v, level)
    if edges.size < 2:
        raise MeasureError("no whole cycle in the record")
    bounds = np.searchsorted(t, edges)
    times, amplitudes = [], []
    for first, last, t0, t1 in zip(bounds[:-1], bounds[1:], edges[:-1], edges[1:]):
        if last - first < 2:
            continue
        piece = v[first:last]
        times.append(0.5 * (t0 + t1))
        amplitudes.append(0.5 * (piece.max() - piece.min()))
    if not times:
        raise MeasureError("cycles hold too few samples for an envelope")
    return np.array(times), np.array(amplitudes)


def settle_time(t, v, start, final_start, final_stop, share=0.9):
    """Time from start until the envelope first reaches share of its final value."""
    times, amplitudes = envelope(t, v)
    final_part = (times >= final_start) & (times <= final_stop)
    if final_part.sum() < 3:
        raise MeasureError("too few cycles in the final window to set the final amplitude")
    final = amplitudes[final_part].mean()
    if final <= 0:
        raise MeasureError("no final amplitude")
    reached = np.nonzero((times >= start) & (amplitudes >= share * final))[0]
    if reached.size == 0:
        raise MeasureError("the envelope never reaches its share of the final value")
    return times[reached[0]] - start, final


def swing_pp(t, v, start):
    """Mean peak-to-peak of the whole cycles after start."""
    keep = np.asarray(t) >= start
    times, amplitudes = envelope(np.asarray(t)[keep], np.asarray(v)[keep])
    return 2.0 * amplitudes.mean()


def suppression_db(reference, reduced):
    """How far reduced lies below reference, in dB of amplitude."""
    reference = float(reference)
    reduced = float(reduced)
    if not (np.isfinite(reference) and np.isfinite(reduced)) or reference <= 0 or reduced <= 0:
        raise MeasureError("noise densities must be positive and finite")
    return 20.0 * np.log10(reference / reduced)


def worst(values, pick):
    """The worst of labelled values, with its label, by max or min."""
    if not values:
        raise MeasureError("nothing to pick a worst from")
    if pick not in (max, min):
        raise MeasureError("pick is max or min")
    label = pick(values, key=lambda key: values[key])
    return label, values[label]


def level_at(t, v, when):
    """Value of v at a time, by linear interpolation inside the record."""
    t, v = _check(t, v)
    if when < t[0] or when > t[-1]:
        raise MeasureError("time lies outside the record")
    return float(np.interp(when, t, v))


def bus_value(t, bits, when, threshold):
    """Unsigned value of a bus, bit 0 first, read at a time against a threshold."""
    if not bits:
        raise MeasureError("a bus needs at least one bit")
    return sum(1 << index for index, bit in enumerate(bits) if level_at(t, bit, when) > threshold)


def bus_changes(t, bits, threshold):
    """Times at which a bus's value changes, with the new values."""
    t = np.asarray(t, dtype=float)
    words = np.zeros(t.size, dtype=np.int64)
    for index, bit in enumerate(bits):
        _check(t, bit)
        words |= (np.asarray(bit) > threshold).astype(np.int64) << index
    steps = np.nonzero(np.diff(words))[0] + 1
    return t[steps], words[steps], int(words[0])


def mean_between(t, v, start, stop):
    """Time average of v between two times."""
    t, v = _check(t, v)
    if stop <= start or start < t[0] or stop > t[-1]:
        raise MeasureError("averaging window lies outside the record")
    grid = np.linspace(start, stop, 2001)
    return float(np.trapezoid(np.interp(grid, t, v), grid) / (stop - start))
