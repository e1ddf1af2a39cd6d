#!/usr/bin/env python3
"""Linearity bench: transfer derivative of each input over the differential range"""

import sys

from oketune import ngspice, slope, sweeps, trim, weights
from oketune.measures import MeasureError, derivative_deviation_pct

corner = ngspice.Corner()
sample = f", sample seed {corner.seed}" if corner.seed else ""
print(f"linearity bench at {corner.name}{sample}", flush=True)
try:
    points = slope.measure(corner)
    worst = 0.0
    for name in weights.WEIGHT_SETS:
        charges = trim.trim_once(corner, points, weights.targets(name), name.lower())
        for index, (x, out) in enumerate(sweeps.transfer_staircases(corner, charges, f"{name.lower()}"), start=1):
            deviation = derivative_deviation_pct(x, out)
            print(f"{name} input {index}: derivative deviation {deviation:.3f}%", flush=True)
            worst = max(worst, deviation)
except (ngspice.SimulationError, MeasureError, ValueError) as error:
    print(f"linearity bench failed: {error}", file=sys.stderr)
    sys.exit(1)
print(f"deriv_dev_pct = {worst:.6g}")
