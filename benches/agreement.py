#!/usr/bin/env python3
"""Agreement bench: column model against the transistor column"""

import sys

from oketune import column, function, ngspice, parameters, weights
from oketune.model import ColumnModel, output_error_pct

SETS = ("S1", "S3")

corner = ngspice.Corner()
print(f"agreement bench at {corner.name}", flush=True)
try:
    law, _, _ = parameters.read_law(corner)
    model = ColumnModel(law, None, None)
    worst = 0.0
    for name in SETS:
        charges = parameters.column_charges(law, weights.targets(name))
        model.charges = {cell: charge - column.INPUT_CHARGE for cell, charge in charges.items()}
        results = function.run_vectors(corner, charges, weights.VECTORS, f"{name.lower()}_vectors")
        predicted = [model.output(inputs) for _, inputs in results]
        for vector, (measured, _), value in zip(weights.VECTORS, results, predicted):
            print(f"  {name} x = {' '.join(f'{x * 1e9:+4.0f}' for x in vector)} nA: column {measured * 1e9:+9.2f} nA, "
                  f"model {value * 1e9:+9.2f} nA, {abs(value - measured) / weights.FULL_SCALE * 100:.3f}% of full scale")
        worst = max(worst, output_error_pct(predicted, [measured for measured, _ in results], weights.FULL_SCALE))
except (ngspice.SimulationError, ValueError) as error:
    print(f"agreement bench failed: {error}", file=sys.stderr)
    sys.exit(1)
print(f"err_pct = {worst:.6g}")
