"""Count against tank cycles tests"""
import numpy as np
import pytest

from measure import MeasureError
from measure.bench import count_check

STEP = 2e-12
T = np.arange(0.0, 500e-9, STEP)


def record(count, changed=400.3e-9, f_tank=5.5e9):
    phase = (T - 2.5e-9) % 25e-9
    plot = {"time": T, "ref_clk": np.where(phase < 12.5e-9, 1.2, 0.0)}
    for bit in range(12):
        level = 1.2 if count >> bit & 1 else 0.0
        plot[f"c{bit}"] = np.where(T >= changed, level, 0.0)
    tank = np.sin(2 * np.pi * f_tank * T)
    return plot, tank


def test_a_right_count_is_within_quantisation():
    plot, tank = record(34)
    count, cycles, when = count_check(plot, tank, 10e-9, 0.6)
    assert count == 34
    assert cycles == pytest.approx(5.5e9 * 100e-9 / 16, rel=1e-3)
    assert when == pytest.approx(400.3e-9, abs=STEP)


def test_a_halved_division_is_far_off():
    plot, tank = record(17)
    count, cycles, _when = count_check(plot, tank, 10e-9, 0.6)
    assert abs(count - cycles) > 10


def test_the_window_follows_the_tank_frequency():
    plot, tank = record(34, f_tank=2.75e9)
    _count, cycles, _when = count_check(plot, tank, 10e-9, 0.6)
    assert cycles == pytest.approx(2.75e9 * 100e-9 / 16, rel=1e-3)


def test_no_count_fails():
    plot, tank = record(0)
    with pytest.raises(MeasureError):
        count_check(plot, tank, 10e-9, 0.6)


def test_a_count_too_early_for_its_window_fails():
    plot, tank = record(34, changed=60e-9)
    with pytest.raises(MeasureError):
        count_check(plot, tank, 10e-9, 0.6)


def test_logic_timing_finds_en_and_fails_without_it():
    from measure.bench import logic_timing
    t = np.linspace(0.0, 10e-9, 101)
    plot = {"time": t, "dvdd": np.full_like(t, 1.14), "en": np.where(t >= 5e-9, 1.14, 0.0)}
    threshold, t_en = logic_timing(plot)
    assert threshold == pytest.approx(0.57)
    assert t_en == pytest.approx(5e-9, abs=1e-10)
    plot["en"] = np.zeros_like(t)
    with pytest.raises(MeasureError):
        logic_timing(plot)
