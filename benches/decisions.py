#!/usr/bin/env python3
"""Decision bench: verify windows of the whole column against the bench sink's ITGT"""

import sys

from oketune import decisions, ngspice

corner = ngspice.Corner()
print(f"decision bench at {corner.name}", flush=True)
try:
    found = decisions.measure(corner)
    count = decisions.wrong(found, corner.vdd)
except (ngspice.SimulationError, ValueError) as error:
    print(f"decision bench failed: {error}", file=sys.stderr)
    sys.exit(1)

for decision in found:
    name, row = decision.cell
    verdict = "right" if decision.correct(corner.vdd) else "WRONG"
    print(f"  {name}{row} at {decision.read * 1e9:8.3f} nA against {decision.sink * 1e9:8.3f} nA ({decision.difference * 100:+6.2f}%), "
          f"settle {decision.settle * 1e6:4.0f} us: COMP {decision.early:.3f} V and {decision.late:.3f} V, {verdict}, "
          f"SENSE_IN {decision.swing * 1e3:.2f} mV peak to peak, ITGT pin {decision.pin:.3f} V")
print(f"wrong = {count}")
print(f"sense_swing_mv = {max(decision.swing for decision in found) * 1e3:.6g}")
print(f"pin_low_v = {min(decision.pin for decision in found):.6g}")
print(f"pin_high_v = {max(decision.pin for decision in found):.6g}")
