"""Waveform measurement tests"""
import numpy as np
import pytest

from measure import MeasureError
from measure import wave


def sine(frequency, amplitude=1.0, stop=20e-9, step=1e-12, phase=0.3):
    t = np.arange(0.0, stop, step)
    return t, amplitude * np.sin(2 * np.pi * frequency * t + phase)


def test_frequency_of_a_known_sine():
    t, v = sine(5.5e9)
    assert wave.frequency(t, v) == pytest.approx(5.5e9, rel=1e-4)


def test_frequency_tells_a_factor_of_two():
    t, v = sine(2.75e9)
    assert wave.frequency(t, v) == pytest.approx(2.75e9, rel=1e-4)


def test_rising_and_falling_crossings_differ():
    t, v = sine(1e9, phase=0.0)
    rising = wave.crossings(t, v, rising=True)
    falling = wave.crossings(t, v, rising=False)
    assert rising[0] == pytest.approx(1e-9, abs=2e-12)
    assert falling[0] == pytest.approx(0.5e-9, abs=2e-12)


def test_cycles_between_counts_partial_cycles():
    t, v = sine(5e9, phase=0.0)
    assert wave.cycles_between(t, v, 2.1e-9, 12.15e-9) == pytest.approx(50.25, abs=1e-3)


def test_cycles_between_refuses_a_window_off_the_record():
    t, v = sine(5e9)
    with pytest.raises(MeasureError):
        wave.cycles_between(t, v, 1e-9, 30e-9)


def test_settle_time_of_a_growing_sine():
    t = np.arange(0.0, 80e-9, 1e-12)
    start = 10e-9
    tau = 5e-9
    grow = np.where(t > start, 1.0 - np.exp(-(t - start) / tau), 0.0)
    v = 0.4 * grow * np.sin(2 * np.pi * 5.5e9 * t)
    t90, final = wave.settle_time(t, v, start, 60e-9, 80e-9)
    assert final == pytest.approx(0.4, rel=1e-2)
    assert t90 == pytest.approx(tau * np.log(10.0), abs=0.2e-9)


def test_settle_time_fails_on_a_dead_oscillator():
    t = np.arange(0.0, 20e-9, 1e-12)
    with pytest.raises(MeasureError):
        wave.settle_time(t, np.zeros_like(t), 1e-9, 10e-9, 20e-9)


def test_swing_is_peak_to_peak():
    t, v = sine(5.5e9, amplitude=0.25)
    assert wave.swing_pp(t, v, 2e-9) == pytest.approx(0.5, rel=1e-3)


def test_suppression_sign_and_size():
    assert wave.suppression_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-3)
    assert wave.suppression_db(1.0, 2.0) == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("reference, reduced", [(0.0, 1.0), (1.0, -1.0), (float("nan"), 1.0)])
def test_suppression_refuses_a_bad_density(reference, reduced):
    with pytest.raises(MeasureError):
        wave.suppression_db(reference, reduced)


def test_worst_picks_in_both_orders():
    assert wave.worst({"a": 1.0, "b": 2.0}, max) == ("b", 2.0)
    assert wave.worst({"b": 2.0, "a": 1.0}, max) == ("b", 2.0)
    assert wave.worst({"a": 1.0, "b": 2.0}, min) == ("a", 1.0)
    assert wave.worst({"b": 2.0, "a": 1.0}, min) == ("a", 1.0)


def test_garbled_inputs_fail():
    with pytest.raises(MeasureError):
        wave.frequency(np.arange(3.0), np.arange(4.0))
    with pytest.raises(MeasureError):
        wave.frequency(np.arange(4.0), np.array([0.0, np.nan, 1.0, 0.0]))
    with pytest.raises(MeasureError):
        wave.frequency(np.arange(100.0), np.ones(100))
    with pytest.raises(MeasureError):
        wave.worst({}, max)


def test_bus_value_is_bit_zero_first():
    t = np.array([0.0, 1.0])
    bits = [np.array([1.2, 1.2]), np.array([0.0, 0.0]), np.array([1.2, 1.2])]
    assert wave.bus_value(t, bits, 0.5, 0.6) == 5
    assert wave.bus_value(t, list(reversed(bits)), 0.5, 0.6) == 5
    with pytest.raises(MeasureError):
        wave.bus_value(t, bits, 2.0, 0.6)


def test_bus_changes_report_new_values():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    bits = [np.array([0.0, 1.2, 1.2, 0.0]), np.array([0.0, 0.0, 1.2, 1.2])]
    times, values, first = wave.bus_changes(t, bits, 0.6)
    assert first == 0
    assert list(times) == [1.0, 2.0, 3.0]
    assert list(values) == [1, 3, 2]


def test_mean_between_of_a_ramp():
    t = np.linspace(0.0, 10.0, 101)
    assert wave.mean_between(t, 2.0 * t, 2.0, 4.0) == pytest.approx(6.0)
    with pytest.raises(MeasureError):
        wave.mean_between(t, t, 4.0, 2.0)
