"""COMP level check and noise plot reading."""

import math

import pytest

from oketune import column, ngspice, sweeps


def test_comp_at_either_rail_passes():
    lines = []
    column.check_comp({"comp_p0": [1.2e-6], "comp_n3": [1.79], "iout_0": [0.9]}, 1.8, "reads", log=lines.append)
    assert "1.2e-06 V to 1.79 V at 2 points" in lines[0]


@pytest.mark.parametrize("levels", [[0.0, 0.9], [0.9, 0.0], [1.79, 0.19], [0.19, 1.79]])
def test_comp_off_the_rails_fails_in_either_order(levels):
    found = {"comp_a": [levels[0]], "comp_b": [levels[1]]}
    with pytest.raises(ngspice.SimulationError, match="not at a rail"):
        column.check_comp(found, 1.8, "reads", log=lambda text: None)


def test_comp_band_follows_vdd():
    column.check_comp({"comp_a": [0.17]}, 1.8, "reads", log=lambda text: None)
    with pytest.raises(ngspice.SimulationError):
        column.check_comp({"comp_a": [0.17]}, 1.62, "reads", log=lambda text: None)


def test_comp_missing_fails():
    with pytest.raises(ngspice.SimulationError, match="no COMP"):
        column.check_comp({"iout_0": [1e-6]}, 1.8, "reads", log=lambda text: None)


def test_comp_lines_print_what_the_check_reads():
    found = ngspice.values("comp_p4 = 1.234000e-05\n")
    assert [line.split()[1] for line in column.comp_lines("p4")] == ["comp_p4", "comp_p4"]
    column.check_comp(found, 1.8, "reads", log=lambda text: None)


def test_noise_contributions_keep_device_totals():
    text = ("inoise_total = 1.8e-06\nonoise_total = 9.1e-07\nonoise_total_r1 = 6.4e-07\n"
            "onoise_total_r1_thermal = 6.4e-07\nonoise_total.m.xcol.xm1.msky130 = -nan\n"
            "onoise_total.m.xcol.xm1.msky130.id = -nan\nonoise_total.m.xcol.xm2.msky130 = 3.0e-07\n"
            "onoise_total.m.xcol.xm2.msky130.1overf = 2.0e-07\n")
    found = sweeps.noise_contributions(text)
    assert set(found) == {"r1", "m.xcol.xm1.msky130", "m.xcol.xm2.msky130"}
    assert found["r1"] == pytest.approx(6.4e-07)
    assert found["m.xcol.xm2.msky130"] == pytest.approx(3.0e-07)
    assert math.isnan(found["m.xcol.xm1.msky130"])


def test_noise_balance_counts_negative_power_as_noise():
    finite, net, bounded = sweeps.noise_balance(5e-9, {"a": 3e-9, "b": 4e-9})
    assert (finite, bounded) == (pytest.approx(5e-9), pytest.approx(5e-9))
    assert abs(net) < 1e-30
    finite, net, bounded = sweeps.noise_balance(4e-9, {"a": 3e-9, "b": 4e-9, "switch": math.nan})
    assert finite == pytest.approx(5e-9)
    assert net == pytest.approx(-9e-18)
    assert bounded == pytest.approx(math.sqrt(34) * 1e-9)
    with pytest.raises(ngspice.SimulationError):
        sweeps.noise_balance(math.nan, {"a": 3e-9})


def test_noise_contributions_missing_or_garbled_fail():
    with pytest.raises(ngspice.SimulationError):
        sweeps.noise_contributions("onoise_total = 9.1e-07\n")
    with pytest.raises(ngspice.SimulationError):
        sweeps.noise_contributions("onoise_total_r1 = abc\n")


def test_noise_plots_must_come_from_the_noise_analysis():
    good = "noise_total_plot: Integrated Noise\nnoise_spectrum_plot: Noise Spectral Density Curves\n"
    sweeps.check_noise_plots(good)
    with pytest.raises(ngspice.SimulationError):
        sweeps.check_noise_plots("noise_total_plot: Operating Point\nnoise_spectrum_plot: Operating Point\n")
    with pytest.raises(ngspice.SimulationError):
        sweeps.check_noise_plots("noise_total_plot: Integrated Noise\n")
