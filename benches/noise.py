#!/usr/bin/env python3
"""Dynamic range bench: full-scale output over integrated output noise"""

import math
import sys

from oketune import ngspice, slope, sweeps, trim, weights
from oketune.measures import MeasureError, dynamic_range_db, integrate


def bounded_noise(total, contributions, shown=8):
    """Print the largest device contributions and return the total with unphysical ones counted as noise."""
    ranked = sorted(contributions.items(), key=lambda item: -item[1] if math.isfinite(item[1]) else math.inf)
    print(f"largest of {len(contributions)} noise contributions, nA rms:", flush=True)
    for name, value in ranked[:shown]:
        print(f"  {name}: {value * 1e9:.4g}")
    finite, net, bounded = sweeps.noise_balance(total, contributions)
    unphysical = sorted(name for name, value in contributions.items() if not math.isfinite(value))
    print(f"root sum of squares of the finite contributions {finite * 1e9:.6g} nA, ngspice's total {total * 1e9:.6g} nA")
    if unphysical:
        print(f"{len(unphysical)} devices give nan (negative noise power), net {net:.4g} A^2, "
              f"{math.copysign(math.sqrt(abs(net)), net) * 1e9:.4g} nA rms:", flush=True)
        for name in unphysical:
            print(f"  {name}")
    elif abs(finite / total - 1) > 0.01:
        raise MeasureError(f"the contributions ({finite:.4g} A) do not add up to the total ({total:.4g} A)")
    if abs(net) > 0.01 * total * total:
        raise MeasureError(f"devices with negative noise hold {abs(net) / total ** 2 * 100:.3g}% of the output noise "
                           "power, so the total is not trusted")
    return bounded


corner = ngspice.Corner()
print(f"noise bench at {corner.name}, {corner.temp:g} C", flush=True)
try:
    points = slope.measure(corner)
    charges, _ = trim.trim(corner, points, weights.targets("S1"), "s1")
    peak, total, frequencies, density, contributions = sweeps.noise(corner, charges, "s1_noise")
    bounded = bounded_noise(total, contributions)
    integrated = math.sqrt(integrate(frequencies, [value * value for value in density]))
    if abs(integrated / total - 1) > 0.05:
        raise MeasureError(f"the integrated density {integrated:.4g} A disagrees with ngspice's total {total:.4g} A")
    total = bounded
    signal = abs(peak) / math.sqrt(2)
    print(f"full-scale peak {peak * 1e6:.4f} uA, signal {signal * 1e6:.4f} uA rms, noise {total * 1e9:.4f} nA rms", flush=True)
    print(f"density at 10 Hz {density[0]:.4g} A/rtHz, at 100 kHz {density[-1]:.4g} A/rtHz")
    figure = dynamic_range_db(signal, total)
except (ngspice.SimulationError, MeasureError, ValueError) as error:
    print(f"noise bench failed: {error}", file=sys.stderr)
    sys.exit(1)
print(f"noise_rms_na = {total * 1e9:.6g}")
print(f"dr_db = {figure:.6g}")
