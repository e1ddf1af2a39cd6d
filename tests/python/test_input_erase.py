"""Input-erase measurements: spread, stop rule, largest cell change and the bench's charges."""

import math

import pytest

from oketune import column, input_erase


def test_start_charges_are_a_tenth_of_a_volt_apart():
    start = input_erase.start_charges()
    assert sorted(start) == list(range(8))
    assert input_erase.spread(start) == pytest.approx(0.1)
    assert min(start.values()) == pytest.approx(input_erase.START_LOWEST)


def test_spread_is_largest_minus_smallest():
    assert input_erase.spread([-0.32, -0.30, -0.335]) == pytest.approx(0.035)
    assert input_erase.spread({0: 0.004, 1: -0.006}) == pytest.approx(0.010)
    assert input_erase.spread({0: -0.006, 1: 0.004}) == pytest.approx(0.010)


def test_spread_needs_two_finite_charges():
    with pytest.raises(ValueError):
        input_erase.spread([-0.3])
    with pytest.raises(ValueError):
        input_erase.spread([-0.3, math.nan])
    with pytest.raises(ValueError):
        input_erase.spread({})


def test_stop_after_the_pulse_that_no_longer_shrinks():
    assert input_erase.stop_pulse([0.1, 0.05, 0.03, 0.029, 0.02]) == 3
    assert input_erase.stop_pulse([0.1, 0.05, 0.06, 0.02]) == 2


def test_stop_at_the_count_while_the_spread_shrinks():
    assert input_erase.stop_pulse([0.1, 0.06, 0.04, 0.03]) == 3
    assert input_erase.stop_pulse([0.1, 0.05]) == 1


def test_stop_rule_refuses_missing_or_garbled_spreads():
    with pytest.raises(ValueError):
        input_erase.stop_pulse([0.1])
    with pytest.raises(ValueError):
        input_erase.stop_pulse([0.1, -0.02])
    with pytest.raises(ValueError):
        input_erase.stop_pulse([0.1, math.inf])


def test_largest_change_keeps_its_sign_in_either_order():
    assert input_erase.largest_change({("p", 0): 2e-6, ("n", 3): -9e-6}) == (("n", 3), -9e-6)
    assert input_erase.largest_change({("n", 3): -9e-6, ("p", 0): 2e-6}) == (("n", 3), -9e-6)
    assert input_erase.largest_change({("p", 1): 5e-6, ("n", 2): 1e-6}) == (("p", 1), 5e-6)
    assert input_erase.largest_change({("n", 2): 1e-6, ("p", 1): 5e-6}) == (("p", 1), 5e-6)


def test_largest_change_needs_finite_changes():
    with pytest.raises(ValueError):
        input_erase.largest_change({})
    with pytest.raises(ValueError):
        input_erase.largest_change({("p", 0): math.nan})


def test_input_charges_replace_the_harness_values():
    charges = {cell: -0.3 for cell in column.CELLS}
    text = input_erase.with_input_charges(column.harness(charges), {row: -0.8 + 0.01 * row for row in range(8)})
    assert "vq_i0=-0.800000" in text and "vq_i7=-0.730000" in text
    assert f"vq_i3={column.INPUT_CHARGE:.6f}" not in text
    assert "vq_p0=-0.300000" in text


def test_input_charges_refuse_a_missing_row_or_harness_value():
    charges = {cell: -0.3 for cell in column.CELLS}
    with pytest.raises(ValueError):
        input_erase.with_input_charges(column.harness(charges), {row: -0.5 for row in range(7)})
    with pytest.raises(ValueError):
        input_erase.with_input_charges("XCOL a b column vq_i0=0", {row: -0.5 for row in range(8)})


def level_at(wave, time):
    """Level of a piecewise-linear waveform text at a time."""
    words = [float(word) for word in wave.split()]
    points = list(zip(words[::2], words[1::2]))
    level = points[0][1]
    for when, value in points:
        if when <= time:
            level = value
    return level


def test_plan_holds_erasei_high_around_the_pulses_only():
    plan = input_erase.Plan(1.8, count=2, width=50e-6)
    waves = plan.sequence.waveforms()
    pulse = [float(word) for word in waves["PULSE"].split()]
    high_pulse = [pulse[k] for k in range(0, len(pulse), 2) if pulse[k + 1] > 0]
    assert len(high_pulse) == 4
    assert all(level_at(waves["ERASEI"], time) > 0 for time in high_pulse)
    assert all(level_at(waves["ERASEI"], time) == 0 for time in (plan.read_before, plan.cells_after, plan.read_after))
    assert level_at(waves["MODE1"], plan.rests[1]) > 0 and level_at(waves["MODE0"], plan.rests[1]) > 0
    assert level_at(waves["PULSE"], plan.rests[1]) == 0
    assert plan.read_before < plan.rests[0] < plan.rests[1] < plan.rests[2] < plan.cells_after < plan.read_after
    assert plan.cells_before < plan.read_before
    assert list(plan.lines_at) == list(column.HALF_RANGE)


def test_plan_measures_every_input_after_every_pulse():
    plan = input_erase.Plan(1.8, count=3, width=50e-6)
    names = [line.split()[2] for line in plan.measures()]
    assert sum(name.startswith("dq_pulse") for name in names) == 3 * 8
    assert sum(name.startswith("dq_read_i") for name in names) == 8
    assert sum(name.startswith("dq_cells_") for name in names) == len(column.CELLS)
    assert sum(name.startswith("line") for name in names) == 16


def test_plan_saves_every_measured_net():
    plan = input_erase.Plan(1.8, count=1, width=50e-6)
    saved = set(plan.saves().split()[1:])
    read = {word[word.index("v(xcol."):word.index(")") + 1] for line in plan.measures() for word in line.split()
            if "v(xcol." in word}
    assert read and read <= saved
