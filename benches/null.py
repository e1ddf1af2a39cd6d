#!/usr/bin/env python3
"""Null bench: every pulse applied with no row selected"""

import sys

from oketune import column, fit, ngspice, pulses, slope, trim, weights

PULSE_WIDTH = 20e-6

corner = ngspice.Corner()
print(f"null bench at {corner.name}", flush=True)
try:
    fitted = fit.prepare(corner)
    points = slope.measure(corner)
    charges, reads = trim.trim(corner, points, weights.targets("S3"), "s3")
    sequence = pulses.Sequence(corner.vdd, {})
    sequence.wait(10e-6)
    start = sequence.time - 2e-6
    for mode in ("program", "erase"):
        for name in "pn":
            pulses.pulse(sequence, mode, PULSE_WIDTH, None, name)
    sequence.set(MODE0=0, MODE1=0)
    sequence.wait(30e-6)
    end = sequence.time - 2e-6
    # reltol 1e-6 stops with "timestep too small" at the bench drivers' sub-nanosecond logic edges. 1e-5 moved a
    # cell by 0.005% over ten 5 V gate pulses in the anchor bench.
    body = [column.harness(charges, waveforms=sequence.waveforms()), ".options reltol=1e-5", column.SOLVER,
            f".tran 100n {sequence.time:.9g}"]
    body += pulses.charge_measures(column.CELLS, start, end)
    text = fit.with_fit(corner, ngspice.deck(corner, "null pulses", "\n".join(body), column.INCLUDES), fitted)
    found = ngspice.run(corner, "null", text)
    changes = pulses.charge_changes(found, column.CELLS)
    after = trim.read_cells(corner, {cell: charges[cell] + changes[cell] for cell in column.CELLS}, "after")
except (ngspice.SimulationError, ValueError) as error:
    print(f"null bench failed: {error}", file=sys.stderr)
    sys.exit(1)
worst = 0.0
for cell in column.CELLS:
    shift = abs(after[cell] / reads[cell] - 1) * 100
    worst = max(worst, shift)
    print(f"  cell {cell[0]}{cell[1]}: charge {changes[cell] * 1e6:+.2f} uV, read {reads[cell] * 1e9:.3f} nA, moved {shift:.4f}%")
print(f"read_shift_pct = {worst:.6g}")
