#!/usr/bin/env python3
"""Model bench: the whole array trimmed by the controller over the column model"""

import math
import random
import sys

from oketune import cosim, ngspice, parameters, tune, weights
from oketune.model import CELLS, save, worst_error_pct

TARGETS = {"10n": 10e-9, "1u": 1e-6, "3n": 3e-9}
# The datasheet's tune sequence, one cell from erased to 100 nA
SEQUENCE_CELL, SEQUENCE_TARGET = ("p", 2), 100e-9
ERASED = (0.3e-9, 1e-9)
SEED = 20261221
# One comparator serves every cell, so its offset is the same for all of them: both signs at 3 sigma
SIGMAS = (3.0, -3.0)

corner = ngspice.Corner()
print(f"model bench at {corner.name}, {corner.temp:g} C", flush=True)
try:
    model, _ = parameters.build(corner)
    for read in (10e-9, 100e-9, 1e-6):
        program, erase = model.step_pct(read, "program"), model.step_pct(read, "erase")
        print(f"code-0 steps at {read * 1e9:g} nA: program {program:+.3f}%, erase {erase:+.3f}%, ratio {-erase / program:.2f}")
    for cell, read in weights.targets("S1").items():
        model.set_read(cell, read)
    print(f"model output noise {model.noise.integrated() * 1e9:.3f} nA rms, dynamic range {model.dynamic_range_db():.2f} dB "
          f"at weight set S1, bandwidth {model.pole / 1e3:.0f} kHz")

    save(model, corner.folder / "model.json")

    generator = random.Random(SEED)
    starts = {cell: math.exp(generator.uniform(*map(math.log, ERASED))) for cell in CELLS}
    figures = {}
    for name, target in TARGETS.items():
        worst, longest = 0.0, 0
        unit = tune.unit_cycles_for(target)
        for sigmas in SIGMAS:
            model.sigmas = sigmas
            for cell in CELLS:
                model.set_read(cell, starts[cell])
            label = f"tune_{name}_{'high' if sigmas > 0 else 'low'}"
            results, after = cosim.tune(model, [(cell, target) for cell in CELLS], corner.folder / label, unit_cycles=unit)
            for result in results:
                cell = tuple(result["cell"])
                error = (after.read_current(cell) / target - 1) * 100
                outcome = "DONE" if result["done"] else "FAIL"
                print(f"  {label} {cell[0]}{cell[1]}: {outcome} after {result['cycles']} cycles of a {unit}-clock unit, "
                      f"read error {error:+.3f}%")
                longest = max(longest, result["cycles"])
            worst = max(worst, worst_error_pct([after.read_current(tuple(result["cell"])) for result in results], target))
        figures[name] = (worst, longest)

    # Replay the controller's pulses on the model for the read current after each cycle
    model.sigmas = 0.0
    model.set_read(SEQUENCE_CELL, starts[SEQUENCE_CELL])
    results, _ = cosim.tune(model, [(SEQUENCE_CELL, SEQUENCE_TARGET)], corner.folder / "tune_sequence",
                            unit_cycles=tune.unit_cycles_for(SEQUENCE_TARGET))
    model.set_read(SEQUENCE_CELL, starts[SEQUENCE_CELL])
    with open(corner.folder / "tune_sequence.csv", "w") as table:
        table.write("cycle,polarity,width_s,comp,read_a\n")
        for cycle, (polarity, width, comp) in enumerate(results[0]["pulses"], start=1):
            model.pulse(SEQUENCE_CELL, polarity, width)
            table.write(f"{cycle},{polarity},{width:.6g},{int(comp)},{model.read_current(SEQUENCE_CELL):.6e}\n")
    print(f"tune sequence of {SEQUENCE_CELL[0]}{SEQUENCE_CELL[1]} to {SEQUENCE_TARGET * 1e9:g} nA: {results[0]['cycles']} cycles")
except (ngspice.SimulationError, RuntimeError, ValueError, KeyError) as error:
    print(f"model bench failed: {error}", file=sys.stderr)
    sys.exit(1)

for name, (worst, longest) in figures.items():
    print(f"cycles_{name} = {longest}")
    print(f"err_{name}_pct = {worst:.6g}")
