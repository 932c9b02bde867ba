"""Settling measurement tests"""
import numpy as np
import pytest

from measure import MeasureError
from measure import settle


def chirp(f_final, step, tau, start=5e-9, stop=300e-9, dt=2e-12):
    """A tank voltage whose frequency is f_final plus a step that decays from start on."""
    t = np.arange(0.0, stop, dt)
    offset = np.where(t > start, step * np.exp(-(t - start) / tau), step)
    phase = 2 * np.pi * np.cumsum(f_final * (1.0 + offset)) * dt
    return t, 0.4 * np.sin(phase + 0.3)


def test_windowed_frequency_of_a_known_sine():
    t = np.arange(0.0, 20e-9, 1e-12)
    times, frequencies = settle.windowed_frequency(t, np.sin(2 * np.pi * 5.5e9 * t + 0.3))
    assert frequencies == pytest.approx(5.5e9, rel=1e-5)
    assert np.all(np.diff(times) > 0)


def test_windowed_frequency_tells_a_factor_of_two():
    t = np.arange(0.0, 20e-9, 1e-12)
    _times, frequencies = settle.windowed_frequency(t, np.sin(2 * np.pi * 2.75e9 * t))
    assert frequencies == pytest.approx(2.75e9, rel=1e-5)


def test_windowed_frequency_refuses_a_broken_window():
    t = np.arange(0.0, 20e-9, 1e-12)
    v = np.sin(2 * np.pi * 5.5e9 * t)
    with pytest.raises(MeasureError):
        settle.windowed_frequency(t, v, cycles=2.5)
    with pytest.raises(MeasureError):
        settle.windowed_frequency(t, np.zeros_like(t))


def test_settling_of_a_known_exponential():
    # 1% step decaying with 20 ns leaves the 0.1% band after 20 ns x ln(10) = 46 ns
    t, v = chirp(5.5e9, 0.01, 20e-9)
    times, frequencies = settle.windowed_frequency(t, v)
    time, final, drift = settle.settling(times, frequencies, 5e-9, 200e-9)
    assert final == pytest.approx(5.5e9, rel=2e-5)
    assert time == pytest.approx(46e-9, abs=2.5e-9)
    assert abs(drift) < 1e-5


def test_settling_tells_a_doubled_time_constant():
    t, v = chirp(5.5e9, 0.01, 40e-9, stop=500e-9)
    times, frequencies = settle.windowed_frequency(t, v)
    time, _final, _drift = settle.settling(times, frequencies, 5e-9, 400e-9)
    assert time == pytest.approx(92e-9, abs=3e-9)


def test_settling_is_the_same_from_above_and_below():
    below = settle.windowed_frequency(*chirp(5.5e9, -0.01, 20e-9))
    above = settle.windowed_frequency(*chirp(5.5e9, 0.01, 20e-9))
    time_below, final_below, _drift = settle.settling(*below, 5e-9, 200e-9)
    time_above, final_above, _drift = settle.settling(*above, 5e-9, 200e-9)
    assert time_below == pytest.approx(time_above, abs=1e-9)
    assert final_below == pytest.approx(final_above, rel=2e-5)


def test_settling_ignores_the_tank_sign():
    t, v = chirp(5.5e9, 0.01, 20e-9)
    plus = settle.settling(*settle.windowed_frequency(t, v), 5e-9, 200e-9)
    minus = settle.settling(*settle.windowed_frequency(t, -v), 5e-9, 200e-9)
    assert minus[0] == pytest.approx(plus[0], abs=0.3e-9)


def test_settling_takes_the_last_exit_not_the_first_entry():
    times = np.arange(1.0, 301.0) * 1e-9
    frequencies = np.full(times.size, 5.5e9)
    frequencies[:10] = 5.6e9
    frequencies[59] = 5.52e9
    time, _final, _drift = settle.settling(times, frequencies, 0.0, 200e-9)
    assert time == pytest.approx(61e-9)


def test_settling_from_the_first_window_when_never_outside():
    times = np.arange(1.0, 301.0) * 1e-9
    frequencies = np.full(times.size, 5.5e9)
    time, _final, drift = settle.settling(times, frequencies, 0.0, 200e-9)
    assert time == pytest.approx(1e-9)
    assert drift == 0.0


def test_drift_has_the_sign_of_the_trend():
    times = np.arange(1.0, 301.0) * 1e-9
    rising = 5.5e9 * (1.0 + 1e-6 * np.arange(times.size))
    _time, _final, drift_up = settle.settling(times, rising, 0.0, 200e-9, flat=1e-4)
    _time, _final, drift_down = settle.settling(times, rising[::-1], 0.0, 200e-9, flat=1e-4)
    with pytest.raises(MeasureError):
        settle.settling(times, rising, 0.0, 200e-9)
    assert drift_up > 0 > drift_down
    assert drift_up == pytest.approx(50e-6, rel=0.05)


def test_settling_fails_when_the_final_stretch_is_not_flat():
    t, v = chirp(5.5e9, 0.01, 100e-9)
    times, frequencies = settle.windowed_frequency(t, v)
    with pytest.raises(MeasureError):
        settle.settling(times, frequencies, 5e-9, 200e-9)


def test_settling_refuses_garbled_records():
    times = np.arange(1.0, 301.0) * 1e-9
    frequencies = np.full(times.size, 5.5e9)
    broken = frequencies.copy()
    broken[5] = np.nan
    with pytest.raises(MeasureError):
        settle.settling(times, broken, 0.0, 200e-9)
    with pytest.raises(MeasureError):
        settle.settling(times, frequencies[:-1], 0.0, 200e-9)
    with pytest.raises(MeasureError):
        settle.settling(times[::-1], frequencies, 0.0, 200e-9)
    with pytest.raises(MeasureError):
        settle.settling(times, -frequencies, 0.0, 200e-9)
    with pytest.raises(MeasureError):
        settle.settling(times, frequencies, 0.0, 400e-9)
    with pytest.raises(MeasureError):
        settle.settling(times, frequencies, 0.0, 295e-9)


def test_least_wait_cycles():
    assert settle.least_wait_cycles(100e-9) == 4
    assert settle.least_wait_cycles(101e-9) == 5
    assert settle.least_wait_cycles(0.0) == 0
    with pytest.raises(MeasureError):
        settle.least_wait_cycles(-1e-9)
    with pytest.raises(MeasureError):
        settle.least_wait_cycles(float("nan"))


def test_measure_fails_without_the_raw_file(tmp_path):
    with pytest.raises(MeasureError):
        settle.measure(str(tmp_path))


def test_measure_fails_on_a_garbled_raw_file(tmp_path):
    (tmp_path / settle.RAW).write_bytes(b"Title: settle\nNo. Variables: 3\ngarbage\n")
    with pytest.raises(MeasureError):
        settle.measure(str(tmp_path))


def test_entry_time_against_a_reference_above_the_record():
    # the record creeps up to 5.5 GHz; against 5.5 GHz it enters the 0.1% band at 50 ns
    times = np.arange(1.0, 101.0) * 1e-9
    frequencies = 5.5e9 * (1.0 - 2e-3 + 2e-5 * np.arange(1.0, 101.0))
    assert settle.entry_time(times, frequencies, 0.0, 5.5e9) == pytest.approx(51e-9)
    assert settle.entry_time(times, frequencies, 0.0, 5.5e9, tolerance=2e-3) == pytest.approx(1e-9)


def test_entry_time_is_the_same_from_above_and_below():
    times = np.arange(1.0, 101.0) * 1e-9
    rising = 5.5e9 * (1.0 - 2e-3 + 2e-5 * np.arange(1.0, 101.0))
    falling = 5.5e9 * (1.0 + 2e-3 - 2e-5 * np.arange(1.0, 101.0))
    assert settle.entry_time(times, rising, 0.0, 5.5e9) == pytest.approx(
        settle.entry_time(times, falling, 0.0, 5.5e9))


def test_entry_time_fails_when_the_record_ends_outside():
    times = np.arange(1.0, 101.0) * 1e-9
    frequencies = np.full(times.size, 5.5e9)
    with pytest.raises(MeasureError):
        settle.entry_time(times, frequencies, 0.0, 5.6e9)
    with pytest.raises(MeasureError):
        settle.entry_time(times, frequencies, 0.0, float("nan"))
    with pytest.raises(MeasureError):
        settle.entry_time(times, frequencies[:-1], 0.0, 5.5e9)
