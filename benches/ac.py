#!/usr/bin/env python3
"""Small-signal bandwidth bench"""

import sys

from oketune import ngspice, slope, sweeps, trim, weights
from oketune.measures import MeasureError, bandwidth_3db

corner = ngspice.Corner()
print(f"bandwidth bench at {corner.name}", flush=True)
try:
    points = slope.measure(corner)
    worst = None
    for name in weights.WEIGHT_SETS:
        charges = trim.trim_once(corner, points, weights.targets(name), name.lower())
        for index, (frequencies, gains) in enumerate(sweeps.transfer_functions(corner, charges, f"{name.lower()}_ac"), start=1):
            bandwidth = bandwidth_3db(frequencies, gains)
            print(f"{name} input {index}: gain {gains[0]:.4f}, bandwidth {bandwidth / 1e3:.1f} kHz", flush=True)
            worst = bandwidth if worst is None else min(worst, bandwidth)
except (ngspice.SimulationError, MeasureError, ValueError) as error:
    print(f"bandwidth bench failed: {error}", file=sys.stderr)
    sys.exit(1)
print(f"bw_hz = {worst:.6g}")
