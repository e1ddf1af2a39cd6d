"""Verify windows of the decision bench, and how their decisions are judged."""

import math

import pytest

from oketune import column, comparator, decisions

VDD = 1.8


def decision(read, sink, early, late, itgt=10e-9):
    return decisions.Decision(("p", 1), read, itgt, sink, comparator.settle(itgt), early, late, 0.0)


def level_at(points, time):
    """The level of a PWL corner list at a time between its corners."""
    level = points[0][1]
    for corner, value in points:
        if corner <= time:
            level = value
    return level


def test_schedule_places_one_window_with_the_controller_timing():
    levels, target, strobes, stop = decisions.schedule([(("p", 2), 10.5e-9, 10e-9)], start=5e-6)
    verify = 5e-6 + 2 * decisions.SETUP + decisions.PULSE
    strobe = verify + decisions.PRECHARGE + 180e-6
    print(f"verify at {verify * 1e6:.2f} us, strobe at {strobes[0] * 1e6:.2f} us, stop at {stop * 1e6:.2f} us")
    assert strobes == [pytest.approx(strobe)]
    assert stop > strobe + decisions.STROBE
    rises = [time for time, level in levels["PULSE"] if level == 1]
    assert rises[0] == pytest.approx(5e-6 + decisions.SETUP + decisions.EDGE)
    assert level_at(levels["PULSE"], 5e-6 + decisions.SETUP + decisions.PULSE / 2) == 1
    assert level_at(levels["PULSE"], verify) == 0
    assert level_at(levels["ROW2"], 5e-6 + decisions.SETUP + decisions.PULSE / 2) == 0
    assert level_at(levels["ROW2"], verify + 1e-6) == 1
    assert level_at(levels["ROW1"], verify + 1e-6) == 0
    assert level_at(levels["MODE0"], verify + 1e-6) == 1 and level_at(levels["MODE1"], verify + 1e-6) == 0
    assert level_at(levels["PRECHARGE"], verify + decisions.PRECHARGE / 2) == 1
    assert level_at(levels["PRECHARGE"], verify + decisions.PRECHARGE + 1e-6) == 0
    assert level_at(levels["STROBE"], strobe + 1e-6) == 1
    assert level_at(levels["STROBE"], strobe - 1e-6) == 0
    assert level_at(target, strobe) == pytest.approx(10e-9)


def test_schedule_takes_each_settle_from_the_table_in_order():
    windows = [(("p", 3), 98e-9, 100e-9), (("n", 0), 0.5e-9, 3e-9)]
    levels, target, strobes, _ = decisions.schedule(windows, start=0.0)
    first = 2 * decisions.SETUP + decisions.PULSE + decisions.PRECHARGE + 18e-6
    second = first + decisions.STROBE + decisions.CLOCK / 2 + 2 * decisions.SETUP + decisions.PULSE + decisions.PRECHARGE + 600e-6
    assert strobes == [pytest.approx(first), pytest.approx(second)]
    assert level_at(target, first) == pytest.approx(100e-9)
    assert level_at(target, second) == pytest.approx(3e-9)
    assert level_at(target, first + decisions.STROBE + decisions.CLOCK / 2 + decisions.TARGET_STEP + 0.1e-6) == pytest.approx(3e-9)
    assert level_at(levels["COL"], first) == 0 and level_at(levels["COL"], second) == 1
    assert level_at(levels["ROW0"], second) == 1 and level_at(levels["ROW3"], second) == 0


def test_schedule_refuses_no_windows_and_a_zero_target():
    with pytest.raises(ValueError, match="no verify window"):
        decisions.schedule([])
    with pytest.raises(ValueError, match="not a positive current"):
        decisions.schedule([(("p", 0), 1e-9, 0.0)])


def test_body_probes_the_sink_and_measures_every_window():
    charges = {cell: column.INPUT_CHARGE for cell in column.CELLS}
    text = decisions.body(charges, decisions.WINDOWS, VDD)
    assert text.count("XS_ITGT ITGT CTRL_ITGT VSS bench_sink") == 1
    assert text.count("VC_ITGT CTRL_ITGT 0 PWL(") == 1
    assert f"avg {decisions.SINK_CURRENT} " in text
    assert text.count("print comp_start") == 1
    assert text.count("meas tran pin_") == len(decisions.WINDOWS)
    for k in range(len(decisions.WINDOWS)):
        assert f"meas tran early_{k} " in text and f"meas tran late_{k} " in text and f"meas tran sink_{k} " in text


def test_body_fails_on_a_harness_without_its_sink(monkeypatch):
    monkeypatch.setattr(column, "harness", lambda *args, **keywords: "XCOL only")
    with pytest.raises(ValueError, match="no single ITGT sink and control"):
        decisions.body({}, decisions.WINDOWS, VDD)


@pytest.mark.parametrize("read, sink, early, late, right", [
    (10.5e-9, 10e-9, VDD, VDD, True),
    (9.5e-9, 10e-9, 0.0, 0.0, True),
    (9.5e-9, 10e-9, VDD, VDD, False),
    (10.5e-9, 10e-9, 0.0, 0.0, False),
    (10.5e-9, 10e-9, VDD, 0.0, False),
    (9.5e-9, 10e-9, 0.0, VDD, False),
    (9.5e-9, 10e-9, 0.5 * VDD, 0.0, False),
])
def test_a_decision_is_right_only_at_the_wanted_rail_at_both_samples(read, sink, early, late, right):
    assert decision(read, sink, early, late).correct(VDD) is right


def test_the_difference_is_taken_against_the_sink_current():
    assert decision(9.5e-9, 10e-9, 0, 0).difference == pytest.approx(-0.05)
    assert decision(10e-9, 9.5e-9, 0, 0).difference == pytest.approx(10 / 9.5 - 1)


def test_wrong_counts_each_order_alike():
    found = [decision(9.5e-9, 10e-9, VDD, VDD), decision(10.5e-9, 10e-9, VDD, VDD), decision(0.5e-9, 10e-9, VDD, 0.0)]
    assert decisions.wrong(found, VDD) == 2
    assert decisions.wrong(list(reversed(found)), VDD) == 2
    with pytest.raises(ValueError, match="no decision"):
        decisions.wrong([], VDD)


def test_bounds_hold_the_threshold_between_the_decisions():
    found = [decision(9.5e-9, 10e-9, 0, 0), decision(10.5e-9, 10e-9, VDD, VDD),
             decision(98e-9, 100e-9, 0, 0, 100e-9), decision(102e-9, 100e-9, VDD, VDD, 100e-9)]
    for order in (found, list(reversed(found))):
        found_bounds = decisions.bounds(order, VDD)
        assert found_bounds[10e-9] == (pytest.approx(-0.05), pytest.approx(0.05))
        assert found_bounds[100e-9] == (pytest.approx(-0.02), pytest.approx(0.02))


def test_a_wrong_decision_moves_the_bound_past_the_cell():
    found = [decision(0.5e-9, 10e-9, 0, 0), decision(9.5e-9, 10e-9, VDD, VDD), decision(10.5e-9, 10e-9, VDD, VDD)]
    for order in (found, list(reversed(found))):
        low, high = decisions.bounds(order, VDD)[10e-9]
        assert low == pytest.approx(-0.95)
        assert high == pytest.approx(-0.05)


def test_contradicting_decisions_leave_an_empty_interval():
    found = [decision(9.5e-9, 10e-9, VDD, VDD), decision(10.5e-9, 10e-9, 0, 0)]
    low, high = decisions.bounds(found, VDD)[10e-9]
    assert low > high


def test_an_undecided_window_sets_no_bound():
    low, high = decisions.bounds([decision(9.5e-9, 10e-9, VDD, 0.0)], VDD)[10e-9]
    assert low == -math.inf and high == math.inf


def test_bounds_refuse_a_missing_current():
    with pytest.raises(ValueError, match="no positive currents"):
        decisions.bounds([decision(9.5e-9, 0.0, 0, 0)], VDD)
    with pytest.raises(ValueError, match="no positive currents"):
        decisions.bounds([decision(float("nan"), 10e-9, 0, 0)], VDD)
