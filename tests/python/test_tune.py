"""Line excursion of the tune bench against known answers."""

import math

import pytest

from oketune import column, tune


def test_lines_inside_the_rails_give_zero():
    highs = {"cg0": 5.2, "vs": 4.0}
    lows = {"cg0": -0.1, "vs": 1.6}
    assert tune.line_excursion(highs, lows, vprog=5.0) == 0.0


def test_excursion_above_vprog_known_answer():
    # 5.59 V against 5.0 V + 0.3 V leaves 0.29 V
    highs = {"cg0": 5.59, "vs": 4.0}
    lows = {"cg0": 0.7, "vs": 1.8}
    assert tune.line_excursion(highs, lows, vprog=5.0) == pytest.approx(0.29)


def test_excursion_below_vss_known_answer():
    highs = {"blp": 4.0}
    lows = {"blp": -0.5}
    assert tune.line_excursion(highs, lows, vprog=5.0) == pytest.approx(0.2)


def test_worst_line_wins_in_either_order():
    first = ({"cg0": 5.45, "blp": 4.0}, {"cg0": 0.5, "blp": -0.4})
    second = ({"blp": 4.0, "cg0": 5.45}, {"blp": -0.4, "cg0": 0.5})
    assert tune.line_excursion(*first, vprog=5.0) == pytest.approx(0.15)
    assert tune.line_excursion(*second, vprog=5.0) == pytest.approx(0.15)
    swapped = ({"cg0": 5.35, "blp": 4.0}, {"cg0": 0.5, "blp": -0.45})
    assert tune.line_excursion(*swapped, vprog=5.0) == pytest.approx(0.15)


def test_rail_follows_vprog():
    highs = {"cg0": 5.5}
    lows = {"cg0": 1.0}
    assert tune.line_excursion(highs, lows, vprog=5.25) == 0.0
    assert tune.line_excursion(highs, lows, vprog=4.75) == pytest.approx(0.45)


@pytest.mark.parametrize("highs, lows", [({}, {}), ({"cg0": 5.0}, {}), ({"cg0": 5.0}, {"vs": 1.8}),
                                         ({"cg0": math.nan}, {"cg0": 1.0}), ({"cg0": 1.0}, {"cg0": 2.0})])
def test_missing_or_garbled_lines_fail(highs, lows):
    with pytest.raises(ValueError):
        tune.line_excursion(highs, lows, vprog=5.0)


def test_transient_keeps_the_default_truncation_tolerance():
    # without it ngspice runs the column at trtol 1 because of the controller's XSPICE devices
    charges = {cell: 0.0 for cell in column.CELLS}
    lines = tune.body(None, charges, "controller.vvp", ("p", 2), 6e-3, 100e-9).splitlines()
    control = lines.index(".control")
    setting = lines.index("set xtrtol=7")
    analysis = next(k for k, line in enumerate(lines) if line.startswith("tran "))
    assert control < setting < analysis
    assert tune.TRUNCATION_TOLERANCE == 7
