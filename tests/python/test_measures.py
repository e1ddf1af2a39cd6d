"""Measurement functions against signals with known answers."""

import math

import pytest

from oketune import measures
from oketune.measures import MeasureError


def test_derivative_of_a_line_is_flat():
    x = [i * 20e-9 for i in range(-20, 21)]
    assert measures.derivative_deviation_pct(x, [3 * v + 1e-7 for v in x]) == pytest.approx(0, abs=1e-9)


def test_derivative_of_a_cubic_has_its_known_deviation():
    # y = x + a x^3 on [-1, 1]: end slope 1 + a, local slope at the ends near 1 + 3a
    x = [i / 1000 for i in range(-1000, 1001)]
    a = 0.01
    deviation = measures.derivative_deviation_pct(x, [v + a * v**3 for v in x])
    assert deviation == pytest.approx(2 * a / (1 + a) * 100, rel=0.01)


def test_derivative_does_not_depend_on_sign_or_direction():
    x = [i * 0.1 for i in range(-10, 11)]
    y = [v + 0.05 * v**3 for v in x]
    reference = measures.derivative_deviation_pct(x, y)
    assert measures.derivative_deviation_pct(x, [-v for v in y]) == pytest.approx(reference)
    assert measures.derivative_deviation_pct(x[::-1], y[::-1]) == pytest.approx(reference)


@pytest.mark.parametrize("x, y", [([0, 1], [0, 1]), ([0, 1, 1], [0, 1, 2]), ([0, 1, 2], [0, float("nan"), 2]), ([0, 1, 2], [1, 1, 1])])
def test_derivative_refuses_bad_input(x, y):
    with pytest.raises(MeasureError):
        measures.derivative_deviation_pct(x, y)


def test_function_error_known_answer_and_sign():
    inputs = [(400e-9, 0, 0, 0), (0, -400e-9, 0, 0)]
    weights = [2.0, 1.0, 0.0, 0.0]
    exact = [800e-9, -400e-9]
    assert measures.function_error_pct(exact, inputs, weights, 3.2e-6) == pytest.approx(0)
    off = [800e-9 + 32e-9, -400e-9]
    assert measures.function_error_pct(off, inputs, weights, 3.2e-6) == pytest.approx(1.0)
    # a swapped sign of the output is a large error, not a small one
    assert measures.function_error_pct([-v for v in exact], inputs, weights, 3.2e-6) == pytest.approx(50.0)


def test_function_error_takes_the_worst_in_either_order():
    inputs = [(1e-7, 0, 0, 0), (2e-7, 0, 0, 0)]
    weights = [1, 0, 0, 0]
    first = measures.function_error_pct([1e-7 + 1e-9, 2e-7 + 5e-9], inputs, weights, 1e-6)
    second = measures.function_error_pct([2e-7 + 5e-9, 1e-7 + 1e-9], inputs[::-1], weights, 1e-6)
    assert first == second == pytest.approx(0.5)


def test_function_error_refuses_bad_input():
    with pytest.raises(MeasureError):
        measures.function_error_pct([1e-7], [(1e-7, 0, 0)], [1, 0, 0, 0], 1e-6)
    with pytest.raises(MeasureError):
        measures.function_error_pct([], [], [1, 0, 0, 0], 1e-6)
    with pytest.raises(MeasureError):
        measures.function_error_pct([float("inf")], [(0, 0, 0, 0)], [1, 0, 0, 0], 1e-6)


def test_settle_time_of_an_exponential():
    tau = 1e-6
    times = [i * 1e-8 for i in range(2001)]
    values = [1e-6 * (1 - math.exp(-t / tau)) for t in times]
    assert measures.settle_time(times, values, 0.01) == pytest.approx(tau * math.log(100), rel=0.01)


def test_settle_time_counts_from_the_start():
    times = [i * 1e-8 for i in range(2001)]
    values = [0 if t < 5e-6 else 1 - math.exp(-(t - 5e-6) / 1e-6) for t in times]
    values[-1] = values[-2]
    assert measures.settle_time(times, values, 0.01, start=5e-6) == pytest.approx(4.6e-6, rel=0.02)


def test_settle_time_refuses_bad_input():
    with pytest.raises(MeasureError):
        measures.settle_time([0, 1], [1, 0], 0.01)
    with pytest.raises(MeasureError):
        measures.settle_time([0], [1], 0.01)


def test_dynamic_range_known_answer():
    assert measures.dynamic_range_db(2e-6, 2e-9) == pytest.approx(60)
    assert measures.dynamic_range_db(1e-6, 2e-9) == pytest.approx(60 - 6.0206, abs=1e-3)
    with pytest.raises(MeasureError):
        measures.dynamic_range_db(-1e-6, 1e-9)
    with pytest.raises(MeasureError):
        measures.dynamic_range_db(1e-6, float("nan"))


def test_integrate_a_white_density():
    frequencies = [10 * 10 ** (i / 20) for i in range(81)]
    assert measures.integrate(frequencies, [4.0] * len(frequencies)) == pytest.approx(4.0 * (frequencies[-1] - 10))
    with pytest.raises(MeasureError):
        measures.integrate([10, 5], [1, 1])


def test_worst_picks_the_largest_magnitude_in_both_orders():
    assert measures.worst([1.0, -3.0, 2.0]) == (-3.0, 1)
    assert measures.worst([2.0, -3.0, 1.0][::-1]) == (-3.0, 1)
    with pytest.raises(MeasureError):
        measures.worst([])


def test_bandwidth_of_a_single_pole():
    pole = 400e3
    frequencies = [1e3 * 10 ** (i / 40) for i in range(201)]
    magnitudes = [2.0 / math.sqrt(1 + (f / pole) ** 2) for f in frequencies]
    assert measures.bandwidth_3db(frequencies, magnitudes) == pytest.approx(pole, rel=0.01)
    # a pole twice as high is read twice as high
    magnitudes = [2.0 / math.sqrt(1 + (f / (2 * pole)) ** 2) for f in frequencies]
    assert measures.bandwidth_3db(frequencies, magnitudes) == pytest.approx(2 * pole, rel=0.01)


def test_bandwidth_refuses_a_flat_or_broken_response():
    with pytest.raises(MeasureError):
        measures.bandwidth_3db([1, 10, 100], [1, 1, 1])
    with pytest.raises(MeasureError):
        measures.bandwidth_3db([1, 10], [0, 1])


def test_sample_at_takes_the_nearest_point():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [10.0, -20.0, 30.0, 40.0]
    assert measures.sample_at(times, values, [1.05, 2.95], 0.1) == [-20.0, 40.0]
    assert measures.sample_at(times, values, [2.95, 1.05], 0.1) == [40.0, -20.0]


@pytest.mark.parametrize("times, values, instants", [
    ([0.0, 1.0], [1.0, 2.0], [0.5]),
    ([0.0, 2.0, 1.0], [1.0, 2.0, 3.0], [1.0]),
    ([0.0, 1.0], [1.0], [1.0]),
    ([0.0, 1.0], [1.0, float("nan")], [1.0]),
])
def test_sample_at_refuses_bad_records(times, values, instants):
    with pytest.raises(MeasureError):
        measures.sample_at(times, values, instants, 0.1)
