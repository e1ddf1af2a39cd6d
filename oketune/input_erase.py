"""Input erase: the eight input devices erased together with ERASEI high."""

import math
import re

from . import column, pulses

# Stored charge of the input devices before the input erase, volts
# They start 0.1 V apart, evenly spaced. The lowest start lies about 0.45 V below the input charge of
# every other bench, so that the pulses below end within about 0.1 V of it at every corner.
START_LOWEST = -0.80
START_SPREAD = 0.1

# Input-erase pulses
# Fowler-Nordheim erasure slows as each gate rises, so the lowest device erases fastest and the spread
# shrinks with every pulse. The count is fixed, and a pulse that shrinks the spread by less than
# STOP_SHRINK of its value ends the erase early.
PULSE_WIDTH = 150e-6
PULSE_COUNT = 4
STOP_SHRINK = 0.05

# Rest times of the transient
SETTLE = 10e-6
INPUT_SETTLE = 15e-6

# Disturb budget of a cell's stored charge over the input erase, volts
DISTURB_BUDGET = 0.19e-3

INPUT_VALUE = re.compile(r"\bvq_i(\d)=\S+")


def start_charges():
    """Stored charge of each input device's row before the erase."""
    return {row: START_LOWEST + START_SPREAD * row / 7 for row in range(8)}


def with_input_charges(text, charges):
    """Harness text with the input devices' stored charges replaced by charges, {row: volts}."""
    if sorted(charges) != list(range(8)):
        raise ValueError("an input charge is needed for each of the eight rows")
    found = INPUT_VALUE.findall(text)
    if sorted(int(row) for row in found) != list(range(8)):
        raise ValueError("the harness does not set the stored charge of all eight input devices")
    return INPUT_VALUE.sub(lambda match: f"vq_i{match[1]}={charges[int(match[1])]:.6f}", text)


def spread(charges):
    """Largest minus smallest of the stored charges, volts."""
    values = list(charges.values()) if isinstance(charges, dict) else list(charges)
    if len(values) < 2:
        raise ValueError("a spread needs at least two stored charges")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a stored charge is not a finite number")
    return max(values) - min(values)


def stop_pulse(spreads, shrink=STOP_SHRINK):
    """Pulses to apply, given the spread before the erase and after each pulse.

    The erase stops after the first pulse that shrinks the spread by less than the fraction shrink of
    its value before that pulse, or after the last pulse in the list.
    """
    if len(spreads) < 2:
        raise ValueError("the spread before the erase and after at least one pulse are needed")
    if not all(math.isfinite(value) and value >= 0 for value in spreads):
        raise ValueError("a spread is negative or not a finite number")
    for count in range(1, len(spreads)):
        if spreads[count] > (1 - shrink) * spreads[count - 1]:
            return count
    return len(spreads) - 1


def largest_change(changes):
    """The cell whose stored charge moved most, and that change in volts, from {cell: volts}."""
    if not changes:
        raise ValueError("no cell charge to judge")
    if not all(math.isfinite(value) for value in changes.values()):
        raise ValueError("a cell charge change is not a finite number")
    cell = max(changes, key=lambda name: abs(changes[name]))
    return cell, changes[cell]


class Plan:
    """Logic and input waveforms of one input-erase transient, and the instants at which it is measured.

    The input devices are measured in read before and after the erase, where each diode loop holds its
    floating gate at the level of 500 nA, so only the linear coupling capacitor moves. Between pulses the
    column rests in erase mode with PULSE low, where every line is driven (control gates at VINH), and the
    input charges taken there serve only the stop rule, because the input gates then move through the
    depletion range of their pFETs. The cells are measured in verify with no row selected and the bit lines
    just precharged, so that every terminal of a cell is driven to the same level at both instants.
    """

    def __init__(self, vdd, count=PULSE_COUNT, width=PULSE_WIDTH):
        sequence = pulses.Sequence(vdd, {"MODE0": 1})
        sequence.wait(SETTLE / 2)
        self.cells_before = self._precharge(sequence)
        sequence.set(MODE0=0)
        sequence.wait(SETTLE)
        self.read_before = sequence.time - 2e-6

        # pulses, with rests in erase mode between them
        sequence.set(MODE1=1, MODE0=1, ERASEI=1)
        sequence.wait(SETTLE / 2)
        self.rests = [sequence.time - 1e-6]
        for _ in range(count):
            sequence.set(PULSE=1)
            sequence.wait(width)
            sequence.set(PULSE=0)
            sequence.wait(SETTLE / 2)
            self.rests.append(sequence.time - 1e-6)

        sequence.set(MODE1=0, MODE0=1, ERASEI=0)
        sequence.wait(SETTLE / 2)
        self.cells_after = self._precharge(sequence)
        sequence.set(MODE0=0)
        sequence.wait(SETTLE)
        self.read_after = sequence.time - 2e-6

        # read with every input half at each end of its range
        control = [(0.0, 0.5), (sequence.time, 0.5)]
        self.lines_at = {}
        for half in column.HALF_RANGE:
            level = half * 1e6
            control.append((sequence.time + 1e-6, level))
            sequence.wait(INPUT_SETTLE)
            self.lines_at[half] = sequence.time - 1e-6
            control.append((sequence.time, level))
        self.count = count
        self.sequence = sequence
        self.control = " ".join(f"{time:.9g} {level:.6g}" for time, level in control)

    @staticmethod
    def _precharge(sequence):
        """Precharge the bit lines in verify, and the instant to measure the cells after it."""
        sequence.set(PRECHARGE=1)
        sequence.wait(2e-6)
        sequence.set(PRECHARGE=0)
        sequence.wait(SETTLE / 2)
        return sequence.time - 1e-6

    def measures(self):
        """.meas lines of the input charges, after each pulse and over the erase, the cell charges, and the lines."""
        lines = []
        inputs = [("i", row) for row in range(8)]
        for pulse in range(1, self.count + 1):
            lines += pulses.charge_measures(inputs, self.rests[0], self.rests[pulse], f"pulse{pulse}_")
        lines += pulses.charge_measures(inputs, self.read_before, self.read_after, "read_")
        lines += pulses.charge_measures(column.CELLS, self.cells_before, self.cells_after, "cells_")
        for half, time in self.lines_at.items():
            for row in range(8):
                lines.append(f".meas tran line{half * 1e9:.0f}_{row} find v(xcol.cg{row}) at={time:.9g}")
        return lines

    def saves(self):
        """.save line of the nets that the measures read."""
        nets = {net for cell in [("i", row) for row in range(8)] + column.CELLS for net in pulses.terminals(cell)}
        return ".save " + " ".join(f"v(xcol.{net.lower()})" for net in sorted(nets))
