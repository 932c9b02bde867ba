"""Band edge margin tests"""
import pytest

from measure import MeasureError
from measure.band import edge_margins


def test_edges_past_the_band_give_positive_margins():
    low, high = edge_margins(5.148e9, 5.916e9)
    assert low == pytest.approx(1.0)
    assert high == pytest.approx(2.0)


def test_edges_inside_the_band_give_negative_margins():
    low, high = edge_margins(5.252e9, 5.742e9)
    assert low == pytest.approx(-1.0)
    assert high == pytest.approx(-1.0)


def test_swapped_edges_are_not_mistaken_for_margins():
    low, high = edge_margins(5.916e9, 5.148e9)
    assert low < -10 and high < -10


def test_a_missing_edge_fails():
    with pytest.raises(MeasureError):
        edge_margins(0.0, 5.9e9)
    with pytest.raises(MeasureError):
        edge_margins(5.1e9, float("nan"))
