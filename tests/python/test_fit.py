"""Channel fit against currents of known parameters."""

import numpy as np
import pytest

from oketune import fit


def synthetic(parameters, temp):
    ut = fit.thermal_voltage(temp)
    gates = np.arange(0, 3.0, 0.01)
    currents = [fit.channel(parameters, gates, drain, ut) for drain in fit.DRAIN_VOLTAGES]
    return [gates, gates], currents


def test_fit_recovers_its_own_expression():
    known = (2e-6, 0.95, 1.45, 0.005, 1.5, 0.08, -0.2, 0.1)
    gates, currents = synthetic(known, 27)
    parameters, error = fit.fit(gates, currents, 27)
    assert error < 0.5
    assert parameters[1] == pytest.approx(0.95, abs=0.01)


def test_fit_reports_a_factor_of_two():
    known = (2e-6, 0.95, 1.45, 0.005, 1.5, 0.08, -0.2, 0.1)
    gates, currents = synthetic(known, 27)
    currents[0] = currents[0] * np.where((gates[0] > 0.9) & (gates[0] < 1.0), 2.0, 1.0)
    _, error = fit.fit(gates, currents, 27)
    assert error > 10


def test_fit_refuses_a_sweep_without_points_in_range():
    gates = [np.arange(0, 1, 0.1)] * 2
    with pytest.raises(ValueError):
        fit.fit(gates, [np.full(10, 1e-12)] * 2, 27)


def test_read_sweep_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0 1\n")
    with pytest.raises(Exception):
        fit.read_sweep(path)


def test_fitted_parameters_follow_the_cell_model(tmp_path):
    corner = type("Corner", (), {"root": tmp_path})()
    model = f'.include "{tmp_path / "circuits/fgcell.spice"}"'
    deck = f"* deck\n{model}\n.tran 1n 1u\n"
    text = fit.with_fit(corner, deck, tmp_path / "fitted.spice")
    lines = text.splitlines()
    assert lines[lines.index(model) + 1] == f'.include "{tmp_path / "fitted.spice"}"'


def test_deck_without_the_cell_model_fails(tmp_path):
    corner = type("Corner", (), {"root": tmp_path})()
    with pytest.raises(ValueError):
        fit.with_fit(corner, "* deck\n.tran 1n 1u\n", tmp_path / "fitted.spice")
