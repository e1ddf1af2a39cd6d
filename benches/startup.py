#!/usr/bin/env python3
"""Start-up bench: read path from zero bit-line current"""

import sys

from oketune import ngspice, slope, sweeps, trim, weights
from oketune.measures import MeasureError, settle_time

START, STOP = 1e-6, 60e-6

corner = ngspice.Corner()
print(f"start-up bench at {corner.name}", flush=True)
try:
    points = slope.measure(corner)
    charges = trim.trim_once(corner, points, weights.targets("S1"), "s1")
    plus, minus = weights.pin_currents([weights.INPUT_SWING] * 4)
    values = {f"INP{i + 1}": plus[i] for i in range(4)} | {f"INN{i + 1}": minus[i] for i in range(4)}
    times, output = sweeps.startup(corner, charges, START, STOP, values, "startup")
    settle = settle_time(times, output, 0.01, START)
    print(f"final IOUT {output[-1] * 1e6:.4f} uA", flush=True)
except (ngspice.SimulationError, MeasureError, ValueError) as error:
    print(f"start-up bench failed: {error}", file=sys.stderr)
    sys.exit(1)
print(f"settle_us = {settle * 1e6:.6g}")
