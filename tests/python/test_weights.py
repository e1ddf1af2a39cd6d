"""Weight sets and crosswise programming."""

import pytest

from oketune import weights


def test_crosswise_targets():
    targets = weights.targets("S3")
    assert targets[("p", 0)] == 1e-6 and targets[("n", 0)] == 10e-9
    assert targets[("p", 1)] == 10e-9 and targets[("n", 1)] == 1e-6
    assert targets[("p", 4)] == 300e-9 and targets[("n", 5)] == 300e-9
    assert len(targets) == 16


def test_pin_currents_sum_to_the_bias():
    plus, minus = weights.pin_currents((400e-9, -200e-9, 0, 100e-9))
    assert plus[0] == pytest.approx(700e-9) and minus[0] == pytest.approx(300e-9)
    assert plus[1] == pytest.approx(400e-9) and minus[1] == pytest.approx(600e-9)


def test_bad_names_fail():
    with pytest.raises(KeyError):
        weights.targets("S9")
    with pytest.raises(ValueError):
        weights.row_of(5, "+")
    with pytest.raises(ValueError):
        weights.pin_currents((1, 2, 3))


def test_cell_devices_are_found_by_drain_and_gate():
    from oketune import column
    lines = [".subckt vmm_array VS BLP BLN"]
    for k, (name, row) in enumerate(column.CELLS):
        lines.append(f"X{k} BL{name.upper()} FG{name.upper()}{row} VS VS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1")
    lines.append("X99 VS VS VS VS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1")
    lines.append(".ends vmm_array")
    found = column.cell_devices("\n".join(lines))
    assert found[("p", 0)] == "x0" and found[("n", 7)] == f"x{len(column.CELLS) - 1}"


def test_cell_devices_fail_without_the_array_or_a_cell():
    import pytest
    from oketune import column
    with pytest.raises(ValueError):
        column.cell_devices("* nothing\n")
    with pytest.raises(ValueError):
        column.cell_devices(".subckt vmm_array VS\nX0 BLP FGP0 VS VS sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1\n.ends vmm_array\n")
