"""Compare judgement tests"""
import pytest

from measure import MeasureError
from measure.compare import judge


def test_one_kept_and_one_dropped_pass():
    assert judge([(34.4, 31, True), (32.4, 36, False)]) == (1, pytest.approx(3.4))


def test_order_does_not_matter():
    assert judge([(32.4, 36, False), (34.4, 31, True)])[0] == 1


def test_a_swapped_decision_fails():
    assert judge([(34.4, 31, False), (32.4, 36, False)])[0] == 0
    assert judge([(34.4, 31, True), (32.4, 36, True)])[0] == 0


def test_two_kept_steps_do_not_count_as_a_pass():
    assert judge([(34.4, 31, True), (35.0, 30, True)])[0] == 0


def test_too_few_steps_fail():
    with pytest.raises(MeasureError):
        judge([(34.4, 31, True)])
