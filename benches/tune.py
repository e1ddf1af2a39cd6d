#!/usr/bin/env python3
"""Tune bench: one cell from erased to 100 nA under the controller"""

import sys

from oketune import column, fit, ngspice, slope, trim, tune

TARGET = 100e-9
CELL = ("p", 2)
ERASED = 0.5e-9
NEIGHBOURS = 1e-6
STOP = 15e-3

corner = ngspice.Corner()
print(f"tune bench at {corner.name}", flush=True)
try:
    fitted = fit.prepare(corner)

    points = slope.measure(corner)
    targets = {cell: NEIGHBOURS for cell in column.CELLS} | {CELL: ERASED}
    charges, before = tune.erased_start(corner, points, targets, CELL, "start")
    print(f"erased cell reads {before[CELL] * 1e9:.3f} nA", flush=True)
    image = tune.build_controller(corner, corner.root)
    text = fit.with_fit(corner, ngspice.deck(corner, "tune transient", tune.body(corner, charges, image, CELL, STOP, TARGET), column.INCLUDES), fitted)
    found = ngspice.run(corner, "tune", text, timeout=5400)
    columns = tune.read_sequence(corner.folder / tune.SEQUENCE_FILE)
    cycles_seen = tune.sequence(columns, tune.UNIT_TIME, corner.vdd)
    for number, (polarity, code, above, held) in enumerate(cycles_seen, start=1):
        print(f"  cycle {number}: {polarity} code {code}, COMP {'high' if above else 'low'}"
              + ("" if held else ", then changed while STROBE was high"))
    comp_changes = sum(1 for *_, held in cycles_seen if not held)
    tune.outcome(found)
    cycles = int(round(ngspice.single(found, "cycles")))
    changes = {cell: ngspice.single(found, f"dq_{cell[0]}{cell[1]}") for cell in column.CELLS}
    after = trim.read_cells(corner, {cell: charges[cell] + changes[cell] for cell in column.CELLS}, "finish")
except (ngspice.SimulationError, ValueError) as error:
    print(f"tune bench failed: {error}", file=sys.stderr)
    sys.exit(1)

read_error = abs(after[CELL] / TARGET - 1) * 100
disturb = max(abs(after[cell] / before[cell] - 1) * 100 for cell in column.CELLS if cell != CELL)
for cell in column.CELLS:
    print(f"  cell {cell[0]}{cell[1]}: {before[cell] * 1e9:10.4f} nA before, {after[cell] * 1e9:10.4f} nA after, charge {changes[cell] * 1e3:+.4f} mV")
pins = [ngspice.single(found, f"high_{pin.lower()}") for pin in column.PINS]
lows = [ngspice.single(found, f"low_{pin.lower()}") for pin in column.PINS]
low_side = [ngspice.single(found, f"high_{net}") for net in ("blcp", "blcn", "sense_in", "mirror_in")]
try:
    line_highs = {net: ngspice.single(found, f"line_high_{net}") for net in tune.LINES}
    line_lows = {net: ngspice.single(found, f"line_low_{net}") for net in tune.LINES}
    excursion = tune.line_excursion(line_highs, line_lows, corner.vprog)
except (ngspice.SimulationError, ValueError) as error:
    print(f"tune bench failed: {error}", file=sys.stderr)
    sys.exit(1)
highest = max(line_highs, key=line_highs.get)
lowest = min(line_lows, key=line_lows.get)
print(f"  lines from {line_lows[lowest]:.3f} V ({lowest}) to {line_highs[highest]:.3f} V ({highest}), VPROG {corner.vprog:g} V")
print(f"cycles = {cycles}")
print(f"comp_changes = {comp_changes}")
print(f"read_err_pct = {read_error:.6g}")
print(f"disturb_pct = {disturb:.6g}")
print(f"pin_high_v = {max(pins):.6g}")
print(f"pin_low_v = {min(lows):.6g}")
print(f"pin_margin_mv = {min(corner.vdd - 0.25 - max(pins), min(lows) - 0.4) * 1000:.6g}")
print(f"low_side_high_v = {max(low_side):.6g}")
print(f"line_excursion_mv = {excursion * 1000:.6g}")
