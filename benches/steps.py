#!/usr/bin/env python3
"""Step bench: one smallest pulse of each polarity on a 100 nA cell"""

import math
import sys

from oketune import column, fit, ngspice, pulses, slope, trim, tune

# The controller's unit pulse, the smallest step it can take
UNIT = tune.UNIT_TIME
CELL = ("p", 2)

corner = ngspice.Corner()
print(f"step bench at {corner.name}", flush=True)
try:
    fitted = fit.prepare(corner)
    points = slope.measure(corner)
    targets = {cell: 100e-9 for cell in column.CELLS}
    charges, reads = trim.trim(corner, points, targets, "all_100n")
    # Every mark is taken in the verify state of the cell, so the bit line and the control gate stand where
    # they stood at the other marks. A mark in read put the bit line 29 mV away at ff_hot, and the charge
    # measure then rested on the drain coupling ratio, which the drawn array does not share with the model.
    sequence = pulses.Sequence(corner.vdd, {})
    sequence.wait(10e-6)
    pulses.verify(sequence, CELL[1], CELL[0])
    marks = [sequence.time - 1e-6]
    for mode in ("program", "erase"):
        pulses.pulse(sequence, mode, UNIT, CELL[1], CELL[0])
        marks.append(sequence.time - 1e-6)
    # reltol 1e-6 stops with "timestep too small" at the bench drivers' sub-nanosecond logic edges. 1e-5 moved a
    # cell by 0.005% over ten 5 V gate pulses in the anchor bench.
    body = [column.harness(charges, waveforms=sequence.waveforms()), ".options reltol=1e-5", column.SOLVER,
            f".tran 100n {sequence.time:.9g}"]
    body += pulses.charge_measures([CELL], marks[0], marks[1], "program")
    body += pulses.charge_measures([CELL], marks[1], marks[2], "erase")
    text = fit.with_fit(corner, ngspice.deck(corner, "smallest steps", "\n".join(body), column.INCLUDES), fitted)
    found = ngspice.run(corner, "steps", text)
    program = pulses.charge_changes(found, [CELL], "program")[CELL]
    erase = pulses.charge_changes(found, [CELL], "erase")[CELL]
    gain = slope.log_slope(points, reads[CELL])
    program_pct = (math.exp(program * gain) - 1) * 100
    erase_pct = (math.exp(erase * gain) - 1) * 100
except (ngspice.SimulationError, ValueError) as error:
    print(f"step bench failed: {error}", file=sys.stderr)
    sys.exit(1)
print(f"  program step {program * 1e6:+.2f} uV of charge, erase step {erase * 1e6:+.2f} uV, read {reads[CELL] * 1e9:.2f} nA")
print(f"program_step_pct = {program_pct:.6g}")
print(f"erase_step_pct = {-erase_pct:.6g}")
if program_pct <= 0 or erase_pct >= 0:
    print("a step moved the read current the wrong way", file=sys.stderr)
    sys.exit(1)
print(f"step_ratio = {-erase_pct / program_pct:.6g}")
