"""Controller co-simulation against the stand-in column."""

import math
import shutil
import subprocess
from pathlib import Path

import pytest

from oketune import cosim
from standin import BrokenColumn, StandInColumn

TARGET = 100e-9
STEP = math.log1p(0.005)
ROOT = Path(__file__).resolve().parents[2]


def controller_copy(folder, old, new):
    """The controller's RTL with one text replaced, in a test folder."""
    text = cosim.CONTROLLER.read_text()
    assert old in text
    path = folder / "tune_controller.sv"
    path.write_text(text.replace(old, new))
    return path


def test_known_tune_cycles_widths_and_decisions(tmp_path):
    # 818.5 steps below the target, so 40 approach pulses (820 units) end 1.5 steps above it. Back-off erases
    # 1 and 2 units to 1.5 below, and the finish programs 1 unit twice to 0.5 above: 44 cycles.
    array = StandInColumn()
    array.set_read(("n", 6), TARGET * math.exp(STEP * (1.5 - 820)))
    results, after = cosim.tune(array, [(("n", 6), TARGET)], tmp_path, log=lambda line: None)
    result = results[0]
    assert result["done"] and not result["fail"]
    assert result["cycles"] == 44
    polarities = [polarity for polarity, _, _ in result["pulses"]]
    widths = [round(width / 2e-6) for _, width, _ in result["pulses"]]
    decisions = [comp for _, _, comp in result["pulses"]]
    assert polarities == ["program"] * 40 + ["erase"] * 2 + ["program"] * 2
    assert widths == list(range(1, 41)) + [1, 2] + [1, 1]
    assert decisions == [0] * 39 + [1] + [1, 0] + [0, 1]
    assert result["final_read"] == pytest.approx(TARGET * math.exp(0.5 * STEP), rel=1e-9)
    assert after.read_current(("n", 6)) == pytest.approx(result["final_read"], rel=1e-12)
    assert all(count == 0 for count in result["rules"].values())


def test_five_clock_unit_known_widths(tmp_path):
    # 4098.5 steps below the target, so 40 approach pulses of 5 to 200 units (4100) end 1.5 steps above it.
    # One 5-unit erase leaves it 3.5 below, and one 5-unit finish pulse 1.5 above: 42 cycles.
    array = StandInColumn()
    array.set_read(("p", 4), TARGET * math.exp(STEP * (1.5 - 4100)))
    results, _ = cosim.tune(array, [(("p", 4), TARGET)], tmp_path, log=lambda line: None, unit_cycles=5)
    result = results[0]
    assert result["done"] and result["cycles"] == 42
    widths = [round(width / 2e-6) for _, width, _ in result["pulses"]]
    assert widths == [5 * k for k in range(1, 41)] + [5, 5]
    assert [polarity for polarity, _, _ in result["pulses"]] == ["program"] * 40 + ["erase", "program"]
    assert result["final_read"] == pytest.approx(TARGET * math.exp(1.5 * STEP), rel=1e-9)


@pytest.mark.parametrize("unit", [0, -1, 2.5, "5"])
def test_unit_pulse_that_is_no_whole_count_of_clocks_fails(tmp_path, unit):
    with pytest.raises(ValueError):
        cosim.tune(StandInColumn(), [(("p", 0), TARGET)], tmp_path, log=lambda line: None, unit_cycles=unit)


def test_two_jobs_in_turn_each_from_its_own_start(tmp_path):
    array = StandInColumn()
    jobs = [(("p", 2), 1e-6), (("n", 0), 20e-9)]
    results, after = cosim.tune(array, jobs, tmp_path, log=lambda line: None)
    assert [result["cell"] for result in results] == [("p", 2), ("n", 0)]
    for result, (cell, target) in zip(results, jobs):
        assert result["done"]
        assert target <= after.read_current(cell) <= target * 1.005
    # The untouched cells keep their start
    assert after.read_current(("p", 7)) == pytest.approx(0.5e-9)


def test_missing_result_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(cosim, "RESULTS", "absent.json")
    with pytest.raises(RuntimeError, match="absent.json"):
        cosim.tune(StandInColumn(), [(("p", 0), TARGET)], tmp_path, log=lambda line: None)


def test_model_error_in_the_simulator_fails(tmp_path):
    with pytest.raises(RuntimeError, match="fails on every pulse"):
        cosim.tune(BrokenColumn(), [(("p", 0), TARGET)], tmp_path, log=lambda line: None)


def test_harness_build_error_fails(tmp_path):
    broken = controller_copy(tmp_path, "endmodule", "endmodul")
    with pytest.raises(RuntimeError, match="did not build"):
        cosim.tune(StandInColumn(), [(("p", 0), TARGET)], tmp_path / "run", log=lambda line: None, controller=broken)


def test_hung_controller_fails(tmp_path):
    # An eight-bit count never reaches this limit, so a dead cell would tune for ever
    endless = controller_copy(tmp_path, "MAX_CYCLES = 100", "MAX_CYCLES = 100000")
    array = StandInColumn(dead=[("p", 1)])
    with pytest.raises(RuntimeError, match="neither DONE nor FAIL"):
        cosim.tune(array, [(("p", 1), TARGET)], tmp_path / "run", log=lambda line: None, controller=endless)


def test_rule_checker_counts_a_wrong_row(tmp_path):
    shifted = controller_copy(tmp_path, "row[address] = 1'b1;", "row[address + 3'd1] = 1'b1;")
    results, _ = cosim.tune(StandInColumn(), [(("p", 3), TARGET)], tmp_path / "run", log=lambda line: None,
                            controller=shifted)
    rules = results[0]["rules"]
    assert rules["row_select"] > 0
    assert rules["pulse_mode"] == rules["verify_only"] == rules["column_select"] == rules["reset_state"] == 0


def test_jobs_that_name_no_cell_fail(tmp_path):
    for job in [(("x", 0), TARGET), (("p", 8), TARGET), (("p", 0), 0.0)]:
        with pytest.raises(ValueError):
            cosim.tune(StandInColumn(), [job], tmp_path, log=lambda line: None)
    with pytest.raises(ValueError):
        cosim.tune(StandInColumn(), [], tmp_path, log=lambda line: None)


def test_timing_comes_from_the_tune_bench():
    from oketune import tune
    assert cosim.parameters() == {"HALF_PERIOD": tune.CLOCK_HALF_PERIOD, "UNIT_CYCLES": tune.UNIT_CYCLES,
                                  "PRECHARGE_CYCLES": tune.PRECHARGE_CYCLES, "SETTLE_CYCLES": tune.SETTLE_CYCLES,
                                  "SETUP_CYCLES": tune.SETUP_CYCLES, "STROBE_CYCLES": tune.STROBE_CYCLES}
    assert cosim.parameters(5)["UNIT_CYCLES"] == 5
    # 1 + 1 + 1 + 1 + 9 + 1 + 3 clocks around a one-unit pulse, and four more for a five-clock unit
    assert cosim.cycle_clocks(0) == 17
    assert cosim.cycle_clocks(0, 5) == 21
    assert cosim.clock_limit(5) == 2 * cosim.MAX_CYCLES * (16 + 100 * 5)


def test_late_comp_sample_fault_reads_low_and_fails(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(cosim.CONTROLLER, copy / "rtl")
    with open(ROOT / "tests/faults/late_comp_sample.patch") as patch:
        subprocess.run(["patch", "-p1", "--quiet"], cwd=copy, stdin=patch, check=True)
    array = StandInColumn()
    array.set_read(("n", 6), TARGET * math.exp(STEP * (1.5 - 820)))
    results, _ = cosim.tune(array, [(("n", 6), TARGET)], tmp_path / "run", log=lambda line: None,
                            controller=copy / "rtl/tune_controller.sv")
    result = results[0]
    assert result["fail"] and not result["done"] and result["cycles"] == 100
    # COMP was high at the end of the 40th verify, and the controller still went on programming
    assert result["pulses"][39][2] == 1
    assert result["pulses"][40][0] == "program" and round(result["pulses"][40][1] / 2e-6) == 41
