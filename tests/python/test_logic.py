"""Sequence and stop checks of the controller logic bench, and the reset test's figures."""

import pytest

from oketune import cosim, logic
from standin import StandInColumn

UNIT = 2e-6
TARGET = 100e-9
STEP = 1.005


def pulses(*phases):
    """Pulses from (polarity, codes, decisions) triples."""
    found = []
    for polarity, codes, decisions in phases:
        found += [(polarity, (code + 1) * UNIT, comp) for code, comp in zip(codes, decisions)]
    return found


# Approach of four, back-off of two, finish of two
GOOD = pulses(("program", [0, 1, 2, 3], [0, 0, 0, 1]), ("erase", [0, 1], [1, 0]), ("program", [0, 0], [0, 1]))


def result(sequence, done=True, fail=False, cycles=None, final=TARGET * 1.002):
    return {"cell": ("p", 0), "target": TARGET, "pulses": sequence, "done": done, "fail": fail,
            "cycles": len(sequence) if cycles is None else cycles, "final_read": final, "stray_strobes": 0}


def test_correct_sequence_reaches_the_stop():
    departure, phase, counts = logic.sequence(GOOD, UNIT)
    assert departure is None
    assert phase == logic.STOPPED
    assert counts == {logic.APPROACH: 4, logic.BACK_OFF: 2, logic.FINISH: 2}


@pytest.mark.parametrize("wrong, where", [
    # Approach goes on after COMP high, as after a late sample
    (pulses(("program", [0, 1, 2, 3, 4], [0, 0, 0, 1, 0])), "pulse 5 is program at code 4"),
    # Back-off code not cleared on the reversal
    (pulses(("program", [0, 1], [0, 1]), ("erase", [2], [0])), "pulse 3 is erase at code 2"),
    # Finish grows its code
    (pulses(("program", [0], [1]), ("erase", [0], [0]), ("program", [0, 1], [0, 1])), "pulse 4 is program at code 1"),
    # A pulse after the finish's crossing
    (GOOD + [("program", UNIT, 1)], "pulse 9 follows the finish"),
    # Half a unit more than code 1
    (pulses(("program", [0], [0])) + [("program", 2.5 * UNIT, 1)], "no whole number of units"),
    # A pulse with no decision after it
    (pulses(("program", [0], [0])) + [("program", 2 * UNIT, None)], "no decision"),
])
def test_wrong_sequences_are_named_at_their_first_departure(wrong, where):
    departure, _, _ = logic.sequence(wrong, UNIT)
    assert departure is not None and where in departure


def test_good_and_wrong_in_both_orders():
    wrong = pulses(("program", [0, 1], [0, 1]), ("erase", [1], [0]))
    for order in ([GOOD, wrong], [wrong, GOOD]):
        verdicts = [logic.sequence(sequence, UNIT)[0] is None for sequence in order]
        assert verdicts == [sequence is GOOD for sequence in order]


def test_done_with_the_final_read_inside_one_step_passes():
    problems, note = logic.judge(result(GOOD), UNIT, STEP)
    assert problems == []
    assert note.startswith("DONE after 8 cycles") and "+0.200%" in note


@pytest.mark.parametrize("final", [TARGET * 0.999, TARGET * 1.0051])
def test_final_read_below_the_target_or_past_one_step_fails(final):
    problems, _ = logic.judge(result(GOOD, final=final), UNIT, STEP)
    assert any("final read" in problem for problem in problems)


def test_stop_checks():
    # DONE before the finish's crossing
    early = GOOD[:6]
    assert any("DONE in the finish" in problem for problem in logic.judge(result(early), UNIT, STEP)[0])
    # Cycle count that differs from the pulses
    assert any("counts 9 cycles" in problem for problem in logic.judge(result(GOOD, cycles=9), UNIT, STEP)[0])
    # DONE where the cell cannot reach its target
    assert logic.judge(result(GOOD), UNIT, STEP, expect="fail")[0]
    # Neither stop
    assert logic.judge(result(GOOD, done=False), UNIT, STEP)[0] == ["neither DONE nor FAIL"]


def test_fail_at_exactly_100_after_a_valid_approach():
    approach = pulses(("program", range(100), [0] * 100))
    failed = result(approach, done=False, fail=True, final=None)
    problems, note = logic.judge(failed, UNIT, STEP, expect="either")
    assert problems == [] and "out of reach" in note
    assert logic.judge(failed, UNIT, STEP, expect="fail")[0] == []
    assert logic.judge(failed, UNIT, STEP, expect="done")[0] == ["FAIL on a target in reach"]
    short = result(approach[:99], done=False, fail=True, final=None)
    assert any("FAIL after 99 cycles" in problem for problem in logic.judge(short, UNIT, STEP, expect="either")[0])


def test_garbled_result_fails():
    with pytest.raises(KeyError):
        logic.judge({"pulses": GOOD}, UNIT, STEP)
    missing = result(GOOD, final=None)
    assert "no final read" in logic.judge(missing, UNIT, STEP)[0]


def test_program_step_and_start_known_answers():
    array = StandInColumn()
    assert logic.program_step(array, ("p", 1), TARGET) == pytest.approx(1.005, rel=1e-12)
    # 40 approach pulses are 820 units, so the start lies 818.5 steps below the target
    start = logic.start_for(array, ("p", 1), logic.APPROACH_PULSES, TARGET * 1.005 ** 1.5, TARGET * 1e-4, TARGET)
    assert start == pytest.approx(TARGET * 1.005 ** (1.5 - 820), rel=1e-9)
    with pytest.raises(ValueError):
        logic.start_for(array, ("p", 1), logic.APPROACH_PULSES, TARGET * 1e6, TARGET * 1e-4, TARGET)


def test_dead_cell_takes_no_charge_and_others_do():
    array = logic.DeadCell(StandInColumn(), ("n", 6))
    array.pulse(("n", 6), "program", UNIT)
    array.pulse(("p", 6), "program", UNIT)
    assert array.read_current(("n", 6)) == pytest.approx(0.5e-9)
    assert array.read_current(("p", 6)) == pytest.approx(0.5e-9 * 1.005)


def test_cases_follow_the_stop_rule_review():
    found = logic.cases(lambda ratio: StandInColumn(ratio=ratio))
    names = [name for name, _, _, _, _ in found]
    assert names[:9] == ["erased_0.5nA", "approach_residual_1.5_steps_above", "back_off_residual_1.5_steps_below",
                         "erase_program_ratio_0.3", "erase_program_ratio_3.3", "start_1pA", "start_1pA_ratio_0.3",
                         "start_above_target", "dead_cell_fails_at_100"]
    jobs = found[-1][2]
    assert sorted(cell for cell, _ in jobs) == sorted(logic.CELLS)
    assert all(10e-9 <= target <= 1e-6 for _, target in jobs)
    assert len({target for _, target in jobs}) == 16
    # The same seed gives the same order and targets
    assert logic.cases(lambda ratio: StandInColumn(ratio=ratio))[-1][2] == jobs


def test_reset_figures_known_and_missing():
    text = "Tune controller reset test\nreset_level_errors = 1\nunknown_outputs = 3\n"
    assert logic.reset_figures(text) == (3, 1)
    for garbled in ["reset_level_errors = 0\n", "unknown_outputs = 2\nreset_level_errors = x\n",
                    "unknown_outputs = 1\nunknown_outputs = 1\nreset_level_errors = 0\n", ""]:
        with pytest.raises(ValueError):
            logic.reset_figures(garbled)


def test_reset_test_passes_the_controller_and_catches_an_unreset_mode(tmp_path):
    unknown, levels, _ = logic.reset_test(tmp_path / "clean", log=lambda line: None)
    assert (unknown, levels) == (0, 0)
    text = cosim.CONTROLLER.read_text()
    old = "      mode       <= MODE_READ;\n      pulse      <= 1'b0;"
    assert old in text
    unreset = tmp_path / "tune_controller.sv"
    unreset.write_text(text.replace(old, "      pulse      <= 1'b0;"))
    unknown, levels, _ = logic.reset_test(tmp_path / "unreset", controller=unreset, log=lambda line: None)
    assert unknown == 2 and levels > 0


def test_reset_test_build_error_fails(tmp_path):
    broken = tmp_path / "tune_controller.sv"
    broken.write_text(cosim.CONTROLLER.read_text().replace("endmodule", ""))
    with pytest.raises(RuntimeError, match="did not build"):
        logic.reset_test(tmp_path / "run", controller=broken, log=lambda line: None)


def test_reversal_slip_fails_the_sequence_check(tmp_path):
    # The back-off keeps the approach's code instead of restarting at 0
    text = cosim.CONTROLLER.read_text()
    old = "                  phase <= BACK_OFF;\n                  code  <= '0;"
    assert old in text
    slip = tmp_path / "tune_controller.sv"
    slip.write_text(text.replace(old, "                  phase <= BACK_OFF;"))
    jobs = [(("p", 0), TARGET)]
    for controller, wrong in ((cosim.CONTROLLER, False), (slip, True)):
        results, _ = cosim.tune(StandInColumn(), jobs, tmp_path / str(wrong), log=lambda line: None,
                                controller=controller)
        problems, _ = logic.judge(results[0], UNIT, STEP)
        assert bool(problems) == wrong
        if wrong:
            assert "where the back-off calls for erase at code 0" in problems[0]
