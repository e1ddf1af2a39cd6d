"""Tests of the column model's equations and fits"""

import math
from pathlib import Path

import pytest

from oketune import parameters
from oketune.model import (ColumnModel, Comparator, NoiseLaw, ReadLaw, StepLaw, device_constants, ekv, ekv_derivative,
                           ekv_inverse, load, save)

ROOT = Path(__file__).resolve().parents[2]


def test_ekv_limits_and_inverse():
    assert ekv(-20) == pytest.approx(math.exp(-20), rel=1e-6)
    assert ekv(40) == pytest.approx(400, rel=1e-6)
    for u in (-25, -3, 0, 2.5, 30):
        assert ekv_inverse(ekv(u)) == pytest.approx(u, abs=1e-9)
    assert ekv_derivative(1.0) == pytest.approx((ekv(1.0 + 1e-6) - ekv(1.0 - 1e-6)) / 2e-6, rel=1e-6)
    with pytest.raises(ValueError):
        ekv_inverse(0.0)


def weak_law():
    # Specific currents far above the reads keep both devices in deep weak inversion
    return ReadLaw(specific_current=1.0, input_specific_current=1.0, scale=0.05, offset=0.01)


def test_read_law_halves_current_per_scale_ln2():
    law = weak_law()
    assert law.current(0.01) == pytest.approx(500e-9, rel=1e-3)
    assert law.current(0.01 + 0.05 * math.log(2)) == pytest.approx(250e-9, rel=1e-3)
    assert law.current(0.01 - 0.05 * math.log(2)) == pytest.approx(1e-6, rel=1e-3)
    assert law.charge(law.current(0.123)) == pytest.approx(0.123, abs=1e-9)


def test_slope_equals_current_ratio_in_weak_inversion_and_falls_in_moderate():
    law = weak_law()
    charge = law.charge(100e-9)
    assert law.slope(charge) == pytest.approx(0.2, rel=1e-3)
    moderate = ReadLaw(specific_current=1e-6, input_specific_current=1e-6, scale=0.05, offset=0.0)
    charge = moderate.charge(1e-6)
    assert moderate.slope(charge) < 1e-6 / 500e-9 * 0.95


def test_read_law_fit_recovers_its_parameters():
    truth = ReadLaw(3e-6, 6e-6, 0.046, 0.02)
    points = [(truth.current(q), truth.slope(q), q) for q in [-0.15 + 0.02 * k for k in range(25)]]
    law, error = ReadLaw.fit(points)
    assert error < 0.01
    assert law.scale == pytest.approx(0.046, rel=1e-3)
    assert law.specific_current == pytest.approx(3e-6, rel=1e-2)


def test_read_law_fit_refuses_bad_maps():
    with pytest.raises(ValueError):
        ReadLaw.fit([(1e-9, 1e-3, 0.1)] * 3)
    points = [(1e-9 * (k + 1), -1e-3, 0.1 - 0.01 * k) for k in range(10)]
    with pytest.raises(ValueError):
        ReadLaw.fit(points)


def test_step_signs_and_width():
    model = ColumnModel.nominal(program_step_pct=0.5, ratio=2.0)
    assert model.step_pct(100e-9, "program") == pytest.approx(0.5, rel=0.02)
    assert model.step_pct(100e-9, "erase") == pytest.approx(-1.0, rel=0.03)
    charge = model.read.charge(100e-9)
    single = model.steps.change(charge, "program", 2e-6)
    double = model.steps.change(charge, "program", 4e-6)
    assert single < 0 and double == pytest.approx(2 * single, rel=0.01)
    assert model.steps.change(charge, "erase", 2e-6) > 0
    with pytest.raises(ValueError):
        model.steps.change(charge, "read", 2e-6)


def test_comparator_offset_interpolates_on_log_target():
    comparator = Comparator({10e-9: (0.1e-9, 0.05e-9), 1e-6: (-2e-9, 1e-9)})
    assert comparator.offset(10e-9) == pytest.approx(0.1e-9)
    assert comparator.offset(10e-9, 3) == pytest.approx(0.25e-9)
    assert comparator.offset(1e-6, -3) == pytest.approx(-5e-9)
    assert comparator.offset(100e-9) == pytest.approx(100e-9 * (0.01 - 0.002) / 2)
    assert comparator.offset(1e-9) == pytest.approx(0.01e-9)
    with pytest.raises(ValueError):
        Comparator({}).offset(1e-9)


def test_comparator_offset_inside_the_column_bounds_is_kept():
    comparator = Comparator({10e-9: (0.1e-9, 0.05e-9)}, {10e-9: (-0.05, 0.05)})
    assert comparator.offset(10e-9) == pytest.approx(0.1e-9)
    assert comparator.offset(10e-9, 3) == pytest.approx(0.25e-9)


def test_comparator_offset_follows_a_wrong_column_decision():
    # A cell 5% below 10 nA was decided above, so trims end at least 5% low
    comparator = Comparator({10e-9: (0.1e-9, 0.05e-9), 1e-6: (-2e-9, 1e-9)}, {10e-9: (-0.95, -0.05)})
    for sigmas in (3, 0, -3):
        assert comparator.offset(10e-9, sigmas) == pytest.approx(-0.5e-9)
    assert comparator.offset(1e-6) == pytest.approx(-2e-9)
    assert comparator.offset(100e-9) == pytest.approx(100e-9 * (-0.05 - 0.002) / 2)
    above = Comparator({10e-9: (0.1e-9, 0.05e-9)}, {10e-9: (0.05, math.inf)})
    assert above.offset(10e-9, -3) == pytest.approx(0.5e-9)


def test_contradicting_column_decisions_take_the_larger_end():
    assert Comparator({10e-9: (0.0, 0.0)}, {10e-9: (0.05, -0.2)}).offset(10e-9) == pytest.approx(-2e-9)
    assert Comparator({10e-9: (0.0, 0.0)}, {10e-9: (0.2, -0.05)}).offset(10e-9) == pytest.approx(2e-9)


def test_comparator_bounds_need_samples_at_their_level():
    with pytest.raises(ValueError, match="no offset samples"):
        Comparator({10e-9: (0.0, 0.0)}, {100e-9: (-0.02, 0.02)})


def test_saved_bounds_keep_their_open_ends(tmp_path):
    model = ColumnModel.nominal()
    model.comparator = Comparator({3e-9: (0.0, 1e-12), 10e-9: (0.0, 1e-12)}, {3e-9: (-0.84, math.inf), 10e-9: (-0.05, 0.05)})
    save(model, tmp_path / "model.json")
    loaded = load(tmp_path / "model.json")
    assert loaded.comparator.bounds == {3e-9: (-0.84, math.inf), 10e-9: (-0.05, 0.05)}


def test_noise_integration():
    assert NoiseLaw(1e-24, 0.0).integrated(10, 100e3) == pytest.approx(math.sqrt(1e-24 * (100e3 - 10)))
    assert NoiseLaw(0.0, 1e-20).integrated(10, 100e3) == pytest.approx(math.sqrt(1e-20 * math.log(1e4)))


def test_output_sign_and_crosswise_zero():
    model = ColumnModel.nominal()
    for cell in [(c, r) for c in "pn" for r in range(8)]:
        model.set_read(cell, 10e-9)
    model.set_read(("p", 0), 1e-6)
    model.set_read(("n", 1), 1e-6)
    assert model.output([0, 0, 0, 0]) == pytest.approx(0, abs=1e-15)
    assert model.output([400e-9, 0, 0, 0]) > 0
    assert model.output([-400e-9, 0, 0, 0]) == pytest.approx(-model.output([400e-9, 0, 0, 0]), rel=1e-6)
    assert model.weights()[0] > 0 and model.weights()[1] == pytest.approx(0, abs=1e-12)


def test_comparator_decision_follows_offset():
    model = ColumnModel.nominal()
    model.comparator = Comparator({100e-9: (1e-9, 0.5e-9)})
    model.set_read(("p", 2), 101.5e-9)
    assert model.above(("p", 2), 100e-9)
    model.sigmas = 3
    assert not model.above(("p", 2), 100e-9)


def test_device_constants_from_the_cell_card():
    constants = device_constants(ROOT / "circuits/fgcell.spice")
    assert constants["tox"] == pytest.approx(4.23e-9)
    assert constants["effref"] == pytest.approx(2.5e-8)
    with pytest.raises(ValueError):
        device_constants(ROOT / "tests/cases/fgcell_missing_bfn.spice")


def test_step_fit_recovers_a_known_law():
    truth = ColumnModel.nominal(program_step_pct=0.3, ratio=1.5)
    law, steps_law = truth.read, truth.steps
    steps = []
    for read in (10e-9, 1e-6):
        charge = law.charge(read)
        for polarity in ("program", "erase"):
            for code in (0, 4):
                change = steps_law.change(charge, polarity, (code + 1) * 2e-6)
                steps.append((("p", 2), polarity, code, charge, change))
                charge += change
    found, error = parameters.fit_steps(steps, law, steps_law.channel, steps_law.constants, 27.0, 2e-6, 4.0)
    assert error < 0.5
    for read in (10e-9, 100e-9, 1e-6):
        charge = law.charge(read)
        for polarity in ("program", "erase"):
            assert found.change(charge, polarity, 2e-6) == pytest.approx(steps_law.change(charge, polarity, 2e-6), rel=0.02)


def test_step_fit_refuses_a_wrong_sign():
    truth = ColumnModel.nominal()
    steps = [(("p", 2), "program", 0, truth.read.charge(1e-8), 1e-5)]
    with pytest.raises(Exception):
        parameters.fit_steps(steps, truth.read, truth.steps.channel, truth.steps.constants, 27.0, 2e-6, 4.0)


def test_save_and_load(tmp_path):
    from oketune.model import load, save

    model = ColumnModel.nominal(0.4, 1.3)
    model.noise, model.pole = NoiseLaw(1e-24, 1e-20), 6e6
    model.set_read(("n", 3), 42e-9)
    save(model, tmp_path / "model.json")
    again = load(tmp_path / "model.json")
    assert again.read_current(("n", 3)) == pytest.approx(42e-9)
    assert again.step_pct(100e-9, "erase") == pytest.approx(model.step_pct(100e-9, "erase"))
    (tmp_path / "bad.json").write_text('{"read": {}}')
    with pytest.raises(ValueError):
        load(tmp_path / "bad.json")


def test_worst_error_in_both_orders_and_bad_input():
    from oketune.model import worst_error_pct

    assert worst_error_pct([10.2e-9, 9.5e-9], 10e-9) == pytest.approx(5.0)
    assert worst_error_pct([9.5e-9, 10.2e-9], 10e-9) == pytest.approx(5.0)
    assert worst_error_pct([20e-9], 10e-9) == pytest.approx(100.0)
    for reads in ([], [float("nan")], [-1e-9]):
        with pytest.raises(ValueError):
            worst_error_pct(reads, 10e-9)


def test_output_error_in_both_orders_sign_and_bad_input():
    from oketune.model import output_error_pct

    assert output_error_pct([1.0e-6, 2.0e-6], [1.032e-6, 2.0e-6], 3.2e-6) == pytest.approx(1.0)
    assert output_error_pct([2.0e-6, 1.0e-6], [2.0e-6, 1.032e-6], 3.2e-6) == pytest.approx(1.0)
    assert output_error_pct([1.6e-6], [-1.6e-6], 3.2e-6) == pytest.approx(100.0)
    for predicted, measured in (([], []), ([1e-6], []), ([float("inf")], [0.0])):
        with pytest.raises(ValueError):
            output_error_pct(predicted, measured, 3.2e-6)
