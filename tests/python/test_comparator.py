"""Comparator offset search, spread and the runs it reads."""

import math
import re

import pytest

from oketune import comparator, ngspice


def flip_at(flip, offset=0.0):
    """A decision that reads above past flip and measures the request plus offset."""
    calls = []

    def decide(point):
        calls.append(point)
        return point > flip, point + offset

    return decide, calls


@pytest.mark.parametrize("flip", [0.3, -0.3, 0.97, -0.97, 0.0001])
def test_search_brackets_a_flip_inside_the_start(flip):
    decide, calls = flip_at(flip)
    below, above, count = comparator.search(decide, 1.0, 1 / 64, -10, 10)
    print(f"flip {flip}: {below[0]:.4f} to {above[0]:.4f} after {count} runs")
    assert below[0] <= flip < above[0]
    assert above[0] - below[0] <= 1 / 64
    assert count == len(calls) <= 8


@pytest.mark.parametrize("flip", [2.5, -2.5, 7.9, -7.9])
def test_search_widens_past_an_end_the_flip_lies_beyond(flip):
    decide, _ = flip_at(flip)
    below, above, count = comparator.search(decide, 1.0, 1 / 64, -10, 10)
    assert below[0] <= flip < above[0]
    assert above[0] - below[0] <= 1 / 64


@pytest.mark.parametrize("flip", [12.0, -12.0])
def test_search_with_no_flip_in_reach_fails(flip):
    decide, _ = flip_at(flip)
    with pytest.raises(ngspice.SimulationError, match="even with the cell"):
        comparator.search(decide, 1.0, 1 / 64, -10, 10)


def test_search_stops_at_its_run_count():
    decide, calls = flip_at(0.3)
    with pytest.raises(ngspice.SimulationError, match="within 3 runs"):
        comparator.search(decide, 1.0, 1 / 64, -10, 10, runs=3)
    assert len(calls) == 3


def test_search_keeps_the_measured_differences():
    decide, _ = flip_at(0.3, offset=0.01)
    below, above, _ = comparator.search(decide, 1.0, 1 / 64, -10, 10)
    assert below[1] == pytest.approx(below[0] + 0.01)
    assert above[1] == pytest.approx(above[0] + 0.01)


def test_search_starts_from_known_runs():
    decide, calls = flip_at(0.3)
    below, above, count = comparator.search(decide, 1.0, 1 / 64, -10, 10,
                                            known=[(0.25, False, 0.25), (0.5, True, 0.5)])
    assert below[0] <= 0.3 < above[0]
    assert all(0.25 < point < 0.5 for point in calls)
    assert count == 4


def test_search_refuses_known_runs_that_contradict():
    decide, _ = flip_at(0.3)
    with pytest.raises(ngspice.SimulationError, match="reads above"):
        comparator.search(decide, 1.0, 1 / 64, -10, 10, known=[(0.1, True, 0.1), (0.2, False, 0.2)])


def test_spread_of_known_samples():
    mean, sigma = comparator.spread([1, 2, 3, 4, 5])
    assert mean == pytest.approx(3)
    assert sigma == pytest.approx(math.sqrt(2.5))


@pytest.mark.parametrize("samples", [[1e-10, 2e-10, 3e-10], [3e-10, 2e-10, 1e-10], [-3e-10, -1e-10, -2e-10]])
def test_three_sigma_in_either_order_and_sign(samples):
    found = comparator.three_sigma_pct({100e-9: samples, 1e-6: samples})
    assert found[100e-9] == pytest.approx(0.5)
    assert found[1e-6] == pytest.approx(0.05)


@pytest.mark.parametrize("samples", [[1e-10], [], [1e-10, math.nan], [1e-10, "garbled"]])
def test_spread_of_too_few_or_garbled_samples_fails(samples):
    with pytest.raises(ValueError):
        comparator.spread(samples)


def test_settle_by_itgt():
    assert comparator.settle(3e-9) == 600e-6
    assert comparator.settle(1e-6) == 10e-6
    assert comparator.settle(50e-9) == 180e-6
    with pytest.raises(ValueError):
        comparator.settle(2e-9)


HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /nowhere/sky130A/libs.tech/combined/continuous/models_fet.spice
.option seed=1 reltol=1e-4 abstol=1e-15 chgtol=1e-14
.temp 27
"""


def test_mismatch_header_sets_switch_and_seed():
    text = comparator.mismatch_header(HEADER, 4)
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".param MC_PR_SWITCH=0\n" in text
    assert ".option seed=4 reltol=1e-4 abstol=1e-15 chgtol=1e-14\n" in text
    assert text.count("\n") == HEADER.count("\n")


@pytest.mark.parametrize("broken", [HEADER.replace(".param MC_MM_SWITCH=0\n", ""), HEADER.replace("seed=1 ", ""),
                                    HEADER + ".param MC_MM_SWITCH=0\n"])
def test_mismatch_header_without_one_switch_or_seed_fails(broken):
    with pytest.raises(ngspice.SimulationError):
        comparator.mismatch_header(broken, 2)


def test_kit_inverter_is_cut_from_the_kit(tmp_path):
    cells = tmp_path / "sky130A" / comparator.KIT_CELLS
    cells.parent.mkdir(parents=True)
    cells.write_text(".subckt sky130_fd_sc_hd__inv_12 A Y\nX0 A Y n\n.ends\n"
                     ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 VGND A Y VNB n\n.ends\n"
                     ".subckt sky130_fd_sc_hd__inv_2 A Y\nX0 A Y p\n.ends\n")
    header = f".include {tmp_path}/sky130A/libs.tech/combined/continuous/models_fet.spice\n"
    text = comparator.kit_inverter(header)
    assert text.startswith(".subckt sky130_fd_sc_hd__inv_1 A")
    assert "X0 VGND A Y VNB n" in text and "inv_2" not in text and "inv_12" not in text
    with pytest.raises(ngspice.SimulationError):
        comparator.kit_inverter(header.replace("sky130A", "nokit"))


class Bench:
    """A stand-in session: COMP reads above when the cell exceeds the sink by more than flip.

    The operating point reads the cell 0.3% high by default, as the real one does at 1 uA, so the
    search must take its scale from the transients.
    """

    def __init__(self, flip, replies=None, op_scale=1.003):
        self.flip = flip
        self.replies = replies or {}
        self.op_scale = op_scale
        self.runs = 0

    def command(self, lines):
        text = "\n".join(lines)
        target = float(re.search(r"alter Ireft dc = (\S+)", text)[1])
        reference = float(re.search(r"alter Irefc dc = (\S+)", text)[1])
        sink = target * 1.01
        if "\nop\n" in text:
            return f"cell_op = {reference * 0.92 * self.op_scale:.9e}\nsink_op = {sink:.9e}\n"
        self.runs += 1
        strobe = float(re.search(r"\[ 0 \S+ (\S+) ", text)[1])
        cell = reference * 0.92
        reply = {"vcomp": "1.8" if cell - sink > self.flip else "1.2e-06", "icell": f"{-cell:.12e}",
                 "isink": f"{sink:.12e}", "strobe_at": f"{strobe + 1e-10:.9e}"} | self.replies
        return "".join(f"{name} = {value}\n" for name, value in reply.items())


@pytest.mark.parametrize("itgt, flip", [(100e-9, 30e-12), (100e-9, -0.5e-9), (3e-9, 6e-12), (1e-6, -0.2e-9)])
def test_level_offset_finds_a_known_flip(itgt, flip):
    bench = Bench(flip)
    offset, shift = comparator.level_offset(bench, itgt, 1.8, "stand-in", print)
    resolution = comparator.RESOLUTION[0] * itgt + comparator.RESOLUTION[1]
    assert abs(offset - flip) <= resolution / 2 * 1.01
    assert shift == pytest.approx(-0.003 * itgt, rel=0.05)
    again = Bench(flip)
    second, _ = comparator.level_offset(again, itgt, 1.8, "stand-in", print, earlier=[(offset, shift)])
    assert abs(second - flip) <= resolution / 2 * 1.01
    assert again.runs < bench.runs


@pytest.mark.parametrize("op_scale, earlier", [(1.15, [(0.2e-9, 0.0)]), (0.87, [(-0.4e-9, 1e-9)]), (1.15, [])])
def test_level_offset_takes_its_scale_from_the_transients(op_scale, earlier):
    bench = Bench(-0.1e-9, op_scale=op_scale)
    offset, _ = comparator.level_offset(bench, 100e-9, 1.8, "stand-in", print, earlier=earlier)
    assert abs(offset + 0.1e-9) <= 6e-12
    assert bench.runs <= 16


@pytest.mark.parametrize("flip", [1.0, -1.0])
def test_level_offset_with_no_flip_fails(flip):
    with pytest.raises(ngspice.SimulationError, match="even with the cell"):
        comparator.level_offset(Bench(flip), 100e-9, 1.8, "stand-in", print)


@pytest.mark.parametrize("replies, message", [({"vcomp": "1.8e"}, "vcomp"), ({"icell": "nan"}, "icell"),
                                              ({"isink": "--"}, "isink"), ({"vcomp": "0.9"}, "not at a rail"),
                                              ({"strobe_at": "3.1e-05"}, "STROBE rose")])
def test_level_offset_with_a_garbled_run_fails(replies, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        comparator.level_offset(Bench(30e-12, replies), 100e-9, 1.8, "stand-in", print)


DIVIDER = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.end\n"


def test_session_keeps_its_circuit_between_commands(tmp_path):
    print("running ngspice in pipe mode on a divider")
    session = comparator.Session(tmp_path, "divider", DIVIDER)
    try:
        first = ngspice.values(session.command(["op", "let vb = v(b)", "print vb"]))
        second = ngspice.values(session.command(["alter R2 = 3k", "op", "let vb = v(b)", "print vb"]))
    finally:
        status = session.close()
    assert status == 0
    assert first["vb"] == [pytest.approx(0.5)]
    assert second["vb"] == [pytest.approx(0.75)]
    assert "Doing analysis" in (tmp_path / "divider.log").read_text()


def test_session_fails_on_an_ngspice_error(tmp_path):
    session = comparator.Session(tmp_path, "divider", DIVIDER)
    try:
        with pytest.raises(ngspice.SimulationError, match="not available"):
            session.command(["op", "print v(nowhere)"])
    finally:
        session.close()
