"""Line excursion of the tune bench against known answers."""

import math
from pathlib import Path

import pytest

from oketune import column, ngspice, tune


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


def test_transient_sets_its_truncation_tolerance():
    # without it ngspice runs the column at trtol 1 because of the controller's XSPICE devices
    charges = {cell: 0.0 for cell in column.CELLS}
    lines = tune.body(None, charges, "controller.vvp", ("p", 2), 6e-3, 100e-9).splitlines()
    control = lines.index(".control")
    setting = lines.index("set xtrtol=50")
    analysis = next(k for k, line in enumerate(lines) if line.startswith("tran "))
    assert control < setting < analysis
    assert tune.TRUNCATION_TOLERANCE == 50


def test_step_limit_is_one_controller_tick():
    # the wrapper's time unit is 1 us; a longer step could reach back past a tick in a rejection
    assert tune.STEP_LIMIT == pytest.approx(1e-6)
    wrapper = Path(__file__).resolve().parents[2] / "rtl/tune_controller_cosim.sv"
    assert "`timescale 1us / 1us" in wrapper.read_text()


def test_done_gives_no_error():
    tune.outcome({"finished": [1.0], "failed": [0.0], "count_at_stop": [42.0], "stop_time": [2e-3]})


@pytest.mark.parametrize("failed, words", [(1.0, "FAIL after 100 cycles"), (0.0, "neither DONE nor FAIL by 6000.0 us")])
def test_fail_or_stop_time_gives_no_figure(failed, words):
    with pytest.raises(ngspice.SimulationError, match=words):
        tune.outcome({"finished": [0.0], "failed": [failed], "count_at_stop": [100.0], "stop_time": [6e-3]})


def test_missing_stop_state_fails():
    with pytest.raises(ngspice.SimulationError):
        tune.outcome({"failed": [0.0], "count_at_stop": [3.0]})


def grid(pulses, step=1e-6, vdd=1.8):
    """Grid columns for (polarity, width in grid points, COMP, COMP held) pulses, each followed by a verify.

    The STROBE window has four points: the edge itself with COMP still low, then three with COMP at its
    decision, the last of which drops to low when COMP is not held.
    """
    columns = [[] for _ in range(6)]
    def add(pulse, mode1, mode0, strobe, comp):
        columns[0].append(len(columns[0]) * step)
        for index, value in enumerate((pulse, mode1, mode0, strobe, comp), start=1):
            columns[index].append(value * vdd)
    for polarity, width, above, held in pulses:
        mode0 = 1 if polarity == "erase" else 0
        add(0, 1, mode0, 0, 0)
        for _ in range(width):
            add(1, 1, mode0, 0, 0)
        add(0, 0, 1, 0, 0)
        add(0, 0, 1, 1, 0)
        add(0, 0, 1, 1, int(above))
        add(0, 0, 1, 1, int(above))
        add(0, 0, 1, 1, int(above and held))
        add(0, 0, 0, 0, 0)
    return columns


def test_sequence_known_answer():
    # 2 us unit on a 0.25 us grid: widths of 8, 17 and 7 points are codes 0, 1 and 0
    runs = [("program", 8, False, True), ("program", 17, True, True), ("erase", 7, False, True)]
    found = tune.sequence(grid(runs, step=0.25e-6), 2e-6, 1.8)
    assert found == [("program", 0, False, True), ("program", 1, True, True), ("erase", 0, False, True)]


def test_sequence_code_follows_the_unit():
    found = tune.sequence(grid([("program", 8, False, True)]), 4e-6, 1.8)
    assert found == [("program", 1, False, True)]


def test_sequence_finds_comp_that_falls_while_strobed():
    runs = [("program", 2, True, False), ("program", 2, True, True), ("erase", 2, True, False)]
    found = tune.sequence(grid(runs), 2e-6, 1.8)
    assert found == [("program", 0, True, False), ("program", 0, True, True), ("erase", 0, True, False)]


def test_sequence_garbled_input_fails():
    columns = grid([("program", 2, False, True)])
    with pytest.raises(ValueError):
        tune.sequence([columns[0][:-1]] + columns[1:], 2e-6, 1.8)
    unstrobed = grid([("program", 2, False, True)])
    unstrobed[4] = [0.0] * len(unstrobed[4])
    with pytest.raises(ValueError):
        tune.sequence(unstrobed, 2e-6, 1.8)
    with pytest.raises(ValueError):
        tune.sequence([[], [], [], [], [], []], 2e-6, 1.8)


def test_missing_sequence_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        tune.read_sequence(tmp_path / "sequence.txt")


def test_unit_pulse_by_target():
    assert tune.unit_cycles_for(3e-9) == 1
    assert tune.unit_cycles_for(100e-9) == 1
    assert tune.unit_cycles_for(101e-9) == 5
    assert tune.unit_cycles_for(1e-6) == 5


@pytest.mark.parametrize("target", [0.0, -1e-6, math.nan, math.inf, "1e-6", None])
def test_unit_pulse_of_a_garbled_target_fails(target):
    with pytest.raises(ValueError):
        tune.unit_cycles_for(target)
