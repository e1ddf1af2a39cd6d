"""Headroom of the control-gate lines and input pins."""

import pytest

from oketune import column
from oketune.ngspice import SimulationError


def test_margin_is_the_smaller_end():
    low, high, margin = column.headroom([0.65, 1.2, 0.7], 1.8)
    assert (low, high) == (0.65, 1.2)
    assert margin == pytest.approx(0.25)
    low, high, margin = column.headroom([0.9, 1.48, 1.0], 1.8)
    assert margin == pytest.approx(0.07)


def test_levels_outside_the_budget_give_a_negative_margin():
    assert column.headroom([0.36, 1.0], 1.62)[2] == pytest.approx(-0.04)
    assert column.headroom([0.8, 1.75], 1.98)[2] == pytest.approx(-0.02)


def test_no_levels_fail():
    with pytest.raises(SimulationError):
        column.headroom([], 1.8)
