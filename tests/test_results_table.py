# Results table margins

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import results_table  # noqa: E402


def test_margin_to_a_maximum_in_both_orders():
    print("margin of 1.0 and 2.5 mV to a 3 mV maximum")
    assert results_table.margin([1.0, 2.5], None, 3.0) == pytest.approx(0.5)
    assert results_table.margin([2.5, 1.0], None, 3.0) == pytest.approx(0.5)


def test_margin_to_a_minimum_in_both_orders():
    print("margin of 61 and 66 dB to a 60 dB minimum")
    assert results_table.margin([61.0, 66.0], 60.0, None) == pytest.approx(1.0)
    assert results_table.margin([66.0, 61.0], 60.0, None) == pytest.approx(1.0)


def test_missed_limit_gives_a_negative_margin():
    print("a 70 mV span end against +-60 mV")
    assert results_table.margin([-20.0, 70.0], -60.0, 60.0) == pytest.approx(-10.0)
    assert results_table.margin([-65.0, 10.0], -60.0, 60.0) == pytest.approx(-5.0)


def test_row_without_limit_has_no_margin():
    print("a row with neither bound")
    assert results_table.margin([1.0], None, None) is None


def test_column_without_corner_fails():
    print("a 'where' text with no corner")
    with pytest.raises(ValueError):
        results_table.column_of("")
