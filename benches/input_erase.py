#!/usr/bin/env python3
"""Input erase bench: the eight input devices erased together"""

import sys

from oketune import column, input_erase, ngspice, pulses, slope, weights


def transient(corner, charges, plan):
    """One transient of the plan, and its printed values."""
    controls = {pin: "CTRL_INPUT" for pin in column.PINS}
    harness = column.harness(charges, controls=controls, waveforms=plan.sequence.waveforms(), levels=column.INPUT_ERASE_LEVELS)
    harness = input_erase.with_input_charges(harness, input_erase.start_charges())
    # reltol 1e-5 as in the null and step benches. The 2 us step limit lets the long pulses, in which only
    # the input gates move, pass in few points.
    body = [harness, f"VC_INPUT CTRL_INPUT 0 PWL({plan.control})", ".options reltol=1e-5", column.SOLVER,
            f".tran 100n {plan.sequence.time:.9g} 0 2u", plan.saves()]
    body += plan.measures()
    name = f"input_erase_{plan.count}"
    return ngspice.run(corner, name, ngspice.deck(corner, f"input erase, {plan.count} pulses", "\n".join(body), column.INCLUDES))


def input_charges(found, start, tag):
    changes = pulses.charge_changes(found, [("i", row) for row in range(8)], tag)
    return {row: start[row] + changes[("i", row)] for row in range(8)}


corner = ngspice.Corner()
print(f"input erase bench at {corner.name}", flush=True)
try:
    points = slope.measure(corner)
    charges = {cell: column.INPUT_CHARGE + slope.charge_for(points, current) for cell, current in weights.targets("S3").items()}
    start = input_erase.start_charges()
    print(f"  input devices start at {min(start.values()):.3f} V to {max(start.values()):.3f} V, "
          f"cells at weight set S3", flush=True)

    plan = input_erase.Plan(corner.vdd)
    found = transient(corner, charges, plan)
    spreads = [input_erase.spread(start)]
    for pulse in range(1, plan.count + 1):
        after = input_charges(found, start, f"pulse{pulse}_")
        spreads.append(input_erase.spread(after))
        print(f"  pulse {pulse}: spread {spreads[-1] * 1e3:.2f} mV, mean {sum(after.values()) / 8:.4f} V "
              "(in erase mode, for the stop rule)", flush=True)
    stop = input_erase.stop_pulse(spreads)
    if stop < plan.count:
        print(f"  the spread stopped shrinking at pulse {stop}, so the erase is run again with {stop} pulses", flush=True)
        plan = input_erase.Plan(corner.vdd, count=stop)
        found = transient(corner, charges, plan)

    final = input_charges(found, start, "read_")
    for row in range(8):
        print(f"  input device {row}: {start[row]:+.4f} V to {final[row]:+.4f} V", flush=True)
    changes = pulses.charge_changes(found, column.CELLS, "cells_")
    for cell in column.CELLS:
        print(f"  cell {cell[0]}{cell[1]}: charge {changes[cell] * 1e6:+.3f} uV")
    worst_cell, worst = input_erase.largest_change(changes)

    levels = [ngspice.single(found, f"line{half * 1e9:.0f}_{row}") for half in column.HALF_RANGE for row in range(8)]
    low, high, margin = column.headroom(levels, corner.vdd)
    print(f"  control-gate lines from {low:.4f} V to {high:.4f} V for halves of {column.HALF_RANGE[0] * 1e9:.0f} to "
          f"{column.HALF_RANGE[1] * 1e9:.0f} nA, budget {column.PIN_FLOOR} V to "
          f"{corner.vdd - column.PIN_CEILING_BELOW_VDD:.2f} V", flush=True)
except (ngspice.SimulationError, ValueError) as error:
    print(f"input erase bench failed: {error}", file=sys.stderr)
    sys.exit(1)
print(f"  largest cell change on {worst_cell[0]}{worst_cell[1]}, budget {input_erase.DISTURB_BUDGET * 1e6:.0f} uV")
print(f"pulses = {plan.count}")
print(f"spread_before_mv = {spreads[0] * 1e3:.6g}")
print(f"spread_after_mv = {input_erase.spread(final) * 1e3:.6g}")
print(f"mean_after_v = {sum(final.values()) / 8:.6g}")
print(f"line_low_v = {low:.6g}")
print(f"line_high_v = {high:.6g}")
print(f"line_margin_v = {margin:.6g}")
print(f"cell_change_uv = {abs(worst) * 1e6:.6g}")
