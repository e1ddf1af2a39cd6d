"""Comparator decisions in verify windows of the whole column."""

import math
from dataclasses import dataclass

from . import column, comparator, ngspice, slope, tune

# Test cells on column P, each read against one ITGT
# The other cells sit at 3 nA. One erased cell serves the windows at 3 nA and at 10 nA.
ERASED = 0.5e-9
OTHERS = 3e-9
WINDOWS = [
    (("p", 0), ERASED, 3e-9),
    (("p", 0), ERASED, 10e-9),
    (("p", 1), 9.5e-9, 10e-9),
    (("p", 2), 10.5e-9, 10e-9),
    (("p", 3), 98e-9, 100e-9),
    (("p", 4), 102e-9, 100e-9),
    (("p", 5), 980e-9, 1e-6),
    (("p", 6), 1020e-9, 1e-6),
]

# Controller timing, with the tune bench's clock and set-up
CLOCK = tune.CLOCK_PERIOD
SETUP = tune.SETUP_CYCLES * CLOCK
PULSE = tune.UNIT_TIME
PRECHARGE = tune.PRECHARGE_CYCLES * CLOCK
STROBE = 10e-6
# COMP is read early in the strobe and where the controller samples it
SAMPLES = (1e-6, 6e-6)
# The sense node's swing is taken over this time before each strobe
QUIET = 8e-6
START = 5e-6
EDGE = 20e-9
# ITGT moves to the next window's level this long after the pulse's mode is set, well before the pulse
TARGET_STEP = 1e-6

PINS = ["MODE0", "MODE1", "PULSE", "PRECHARGE", "STROBE", "COL"] + [f"ROW{row}" for row in range(8)]


def schedule(windows, settle=comparator.settle, start=START):
    """Logic levels and ITGT over a run of windows, each after a pulse with no row selected.

    windows holds (cell, read, itgt) entries. Returns the levels of each pin of PINS as [(time, 0 or 1)]
    corners of a PWL, the ITGT control as [(time, amperes)], the strobe time of each window and the stop time.
    The pulse selects no row, so no cell's charge moves, while the column's lines, the bit lines' isolation
    and the comparator go through the pulse state as in the tune sequence.
    """
    if not windows:
        raise ValueError("no verify window to schedule")
    levels = {pin: [(0.0, 0)] for pin in PINS}
    target = [(0.0, windows[0][2])]

    def change(pin, time, level):
        last = levels[pin][-1][1]
        if level != last:
            levels[pin] += [(time, last), (time + EDGE, level)]

    strobes = []
    time = start
    for (name, row), _, itgt in windows:
        if itgt <= 0:
            raise ValueError(f"ITGT {itgt} is not a positive current")
        change("MODE1", time, 1)
        change("MODE0", time, 0)
        target += [(time + TARGET_STEP, target[-1][1]), (time + TARGET_STEP + EDGE, itgt)]
        change("PULSE", time + SETUP, 1)
        change("PULSE", time + SETUP + PULSE, 0)
        verify = time + 2 * SETUP + PULSE
        change("MODE1", verify, 0)
        change("MODE0", verify, 1)
        change("COL", verify, int(name == "n"))
        for other in range(8):
            change(f"ROW{other}", verify, int(other == row))
        change("PRECHARGE", verify, 1)
        change("PRECHARGE", verify + PRECHARGE, 0)
        strobe = verify + PRECHARGE + settle(itgt)
        change("STROBE", strobe, 1)
        change("STROBE", strobe + STROBE, 0)
        for other in range(8):
            change(f"ROW{other}", strobe + STROBE, 0)
        strobes.append(strobe)
        time = strobe + STROBE + CLOCK / 2
    return levels, target, strobes, time + 1e-6


def pwl(points, scale=1.0):
    return " ".join(f"{time:.9g} {value * scale:.9g}" for time, value in points)


# Drain current of the bench sink's output cascode, which leaves out the pad capacitor's current
SINK_CURRENT = "@m.xs_itgt.xco.msky130_fd_pr__nfet_01v8_lvt[id]"


def body(charges, windows, vdd):
    """The column under the schedule, with ITGT from the bench sink and its current probed."""
    levels, target, strobes, stop = schedule(windows)
    waveforms = {pin: pwl(points, vdd) for pin, points in levels.items()}
    harness = column.harness(charges, waveforms=waveforms, target=windows[0][2], norton=True)
    control = f"VC_ITGT CTRL_ITGT 0 {windows[0][2] * 1e6:.9g}"
    if harness.count(control) != 1 or harness.count("XS_ITGT ITGT CTRL_ITGT VSS bench_sink") != 1:
        raise ValueError("the harness has no single ITGT sink and control")
    harness = harness.replace(control, f"VC_ITGT CTRL_ITGT 0 PWL({pwl(target, 1e6)})")
    lines = [harness, ".options reltol=1e-5", column.SOLVER,
             f".save v(COMP) v(STROBE) v(xcol.sense_in) v(ITGT) {SINK_CURRENT}", ".control",
             f"set xtrtol={tune.TRUNCATION_TOLERANCE}", f"tran {tune.SEQUENCE_STEP:.9g} {stop:.9g} 0 {tune.STEP_LIMIT:.9g}"]
    # COMP at the operating point the transient starts from, which must sit at a rail
    lines += ["let comp_start = v(COMP)[0]", "print comp_start"]
    for k, strobe in enumerate(strobes):
        lines += [f"meas tran early_{k} find v(COMP) at={strobe + SAMPLES[0]:.9g}",
                  f"meas tran late_{k} find v(COMP) at={strobe + SAMPLES[1]:.9g}",
                  f"meas tran sink_{k} avg {SINK_CURRENT} from={strobe - QUIET:.9g} to={strobe:.9g}",
                  f"meas tran pin_{k} find v(ITGT) at={strobe:.9g}",
                  f"meas tran lowest_{k} min v(xcol.sense_in) from={strobe - QUIET:.9g} to={strobe:.9g}",
                  f"meas tran highest_{k} max v(xcol.sense_in) from={strobe - QUIET:.9g} to={strobe:.9g}"]
    lines.append(".endc")
    return "\n".join(lines)


@dataclass
class Decision:
    """One verify window: the cell's read current, the sink's ITGT, COMP at both samples, the sense node's swing
    and the ITGT pin's voltage at the strobe."""

    cell: tuple
    read: float
    itgt: float
    sink: float
    settle: float
    early: float
    late: float
    swing: float
    pin: float = math.nan

    @property
    def difference(self):
        """The cell's read current over the sink's ITGT, less one."""
        return self.read / self.sink - 1

    def correct(self, vdd):
        """Whether COMP sits at the rail that the currents call for at both samples."""
        wanted = vdd if self.read > self.sink else 0.0
        return all(abs(level - wanted) < 0.1 * vdd for level in (self.early, self.late))

    def decided_above(self, vdd):
        """True or False where both samples sit at the same rail, else None."""
        high = [level > 0.9 * vdd for level in (self.early, self.late)]
        low = [level < 0.1 * vdd for level in (self.early, self.late)]
        if all(high):
            return True
        if all(low):
            return False
        return None


def wrong(decisions, vdd):
    """Windows whose COMP does not sit at the wanted rail at both samples."""
    if not decisions:
        raise ValueError("no decision to judge")
    return sum(1 for decision in decisions if not decision.correct(vdd))


def bounds(decisions, vdd):
    """Where the comparator's threshold lies at each ITGT, as (low, high) fractions of ITGT.

    A cell decided above puts the threshold below its difference, and one decided below puts it above.
    A window whose COMP is not at one rail at both samples decided nothing, so its level gets no bound
    from it. Decisions that contradict each other leave an empty interval, low above high.
    """
    found = {}
    for decision in decisions:
        if not (decision.sink > 0 and decision.read > 0):
            raise ValueError(f"window of {decision.cell} has no positive currents")
        low, high = found.get(decision.itgt, (-math.inf, math.inf))
        above = decision.decided_above(vdd)
        if above is True:
            high = min(high, decision.difference)
        elif above is False:
            low = max(low, decision.difference)
        found[decision.itgt] = (low, high)
    return found


def trim_cells(corner, log=print):
    """Charges and read currents of the test cells, every other cell at OTHERS."""
    targets = {cell: OTHERS for cell in column.CELLS}
    for cell, read, _ in WINDOWS:
        targets[cell] = read
    erased = [cell for cell, read, _ in WINDOWS if read == ERASED][0]
    points = slope.measure(corner)
    return tune.erased_start(corner, points, targets, erased, "decisions_trim", log=log)


def measure(corner, label="decisions", log=print):
    """Every window of WINDOWS at this corner, trimmed and run in one transient."""
    charges, reads = trim_cells(corner, log)
    text = ngspice.deck(corner, "comparator decisions", body(charges, WINDOWS, corner.vdd), column.INCLUDES)
    found = ngspice.run(corner, label, text, timeout=5400)
    column.check_comp(found, corner.vdd, label, log=log)
    decisions = []
    for k, (cell, _, itgt) in enumerate(WINDOWS):
        value = lambda name: ngspice.single(found, f"{name}_{k}")
        decisions.append(Decision(cell, reads[cell], itgt, value("sink"), comparator.settle(itgt), value("early"),
                                  value("late"), value("highest") - value("lowest"), value("pin")))
    return decisions
