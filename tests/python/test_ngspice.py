"""Reading ngspice logs."""

import pytest

from oketune import ngspice, sweeps


def test_values_and_failures():
    log = "Circuit: x\nicell = 3.0e-07\nkcg = 8.2e-01\n"
    assert ngspice.values(log) == {"icell": [3.0e-07], "kcg": [0.82]}
    ngspice.check(log)
    for bad in ("Error: unknown subckt: column", "doAnalyses: TRAN:  Timestep too small", "Transient op finished successfully"):
        with pytest.raises(ngspice.SimulationError):
            ngspice.check(log + bad + "\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.check(log, returncode=1)


def test_measure_lines_keep_their_value():
    found = ngspice.values("avg_vdd              =  -1.234560e-05 from=  1.000000e-05 to=  2.000000e-05\n")
    assert found == {"avg_vdd": [-1.23456e-05]}
    assert ngspice.values("x = 1.0 garbage here\n") == {}


def test_single_needs_the_name():
    with pytest.raises(ngspice.SimulationError):
        ngspice.single({"a": [1.0]}, "b")


def test_corner_needs_signoff():
    with pytest.raises(ngspice.SimulationError):
        ngspice.Corner({})


def test_wrdata_columns(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 2 0 3\n1 4 1 5 1 6\n")
    assert sweeps.read_columns(path, 3) == [[1, 4], [2, 5], [3, 6]]
    path.write_text("0 1 0 2\n")
    with pytest.raises(ngspice.SimulationError):
        sweeps.read_columns(path, 3)
    path.write_text("0 1 x 2 0 3\n")
    with pytest.raises(ngspice.SimulationError):
        sweeps.read_columns(path, 3)


def test_staircase_visits_every_level_of_one_input_at_a_time():
    texts, instants, stop = sweeps.staircase()

    def level(text, time):
        pairs = [float(word) for word in text.split()]
        times, values = pairs[0::2], pairs[1::2]
        for k in range(len(times) - 1):
            if times[k] <= time <= times[k + 1]:
                share = (time - times[k]) / (times[k + 1] - times[k]) if times[k + 1] > times[k] else 1
                return values[k] + share * (values[k + 1] - values[k])
        return values[-1]

    everything = [time for index in range(1, 5) for time in instants[index]]
    assert everything == sorted(everything) and everything[-1] < stop
    for index in range(1, 5):
        assert len(instants[index]) == 41
        seen = [level(texts[index], time - 1e-9) for time in instants[index]]
        assert seen[0] == pytest.approx(-0.4) and seen[-1] == pytest.approx(0.4)
        assert all(b - a == pytest.approx(0.02) for a, b in zip(seen, seen[1:]))
        for other in range(1, 5):
            if other != index:
                assert all(level(texts[other], time - 1e-9) == 0 for time in instants[index])


STEPPED_LOG = """Circuit: * column
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
read_p0 = 9.9e-07
"""


def test_steppings_count_operating_points():
    print("counting operating points that needed stepping")
    assert ngspice.steppings(STEPPED_LOG) == 3
    direct = "\n".join(line for line in STEPPED_LOG.splitlines() if "stepping" not in line)
    assert ngspice.steppings(direct) == 0
    one = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNote: Starting source stepping\nNote: Source stepping completed\n"
    assert ngspice.steppings(one) == 1


def test_steppings_refuse_empty_or_garbled_logs():
    print("refusing logs that cannot be counted")
    for bad in ("", "garbage\x00\x01 not a log\n", "Note: Starting true gmin stepping\n"):
        with pytest.raises(ngspice.SimulationError):
            ngspice.steppings(bad)
    truncated = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNote: Starting true gmin stepping\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.steppings(truncated)
    orphan = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNote: True gmin stepping completed\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.steppings(orphan)
