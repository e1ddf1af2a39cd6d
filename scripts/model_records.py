#!/usr/bin/env python3
"""Long records from the column model of the last sign-off run"""

import math
import random
import sys
import tempfile
from pathlib import Path

from oketune import cosim
from oketune.measures import MeasureError, derivative_deviation_pct
from oketune.model import CELLS, load
from oketune.tune import unit_cycles_for
from oketune.weights import WEIGHT_SETS, row_of

RUNS = Path("build/signoff/column/spec/model")
OUT = Path("doc/model_records.rst")
SEED = 20261221
RANDOM_SETS = 8
STEP = 20e-9
SPAN = 400e-9
TUNE_TARGETS = (3e-9, 10e-9, 30e-9, 100e-9, 300e-9, 1e-6)
ERASED = (0.3e-9, 1e-9)
OFFSET_SIGMAS = (-3.0, 0.0, 3.0)


def random_sets(count, seed=SEED):
    """Weight sets of read-current pairs drawn log-uniform over 10 nA to 1 uA."""
    generator = random.Random(seed)
    draw = lambda: math.exp(generator.uniform(math.log(10e-9), math.log(1e-6)))
    return {f"R{k + 1}": [(draw(), draw()) for _ in range(4)] for k in range(count)}


def crosswise(pairs):
    found = {}
    for index, (positive, negative) in enumerate(pairs, start=1):
        plus, minus = row_of(index, "+"), row_of(index, "-")
        found[("p", plus)], found[("n", plus)] = positive, negative
        found[("p", minus)], found[("n", minus)] = negative, positive
    return found


def linearity(model, pairs):
    """Worst transfer-derivative deviation over the four inputs, percent."""
    for cell, read in crosswise(pairs).items():
        model.set_read(cell, read)
    levels = round(2 * SPAN / STEP) + 1
    worst = 0.0
    for index in range(4):
        x = [-SPAN + k * STEP for k in range(levels)]
        out = [model.output([value if k == index else 0.0 for k in range(4)]) for value in x]
        try:
            worst = max(worst, derivative_deviation_pct(x, out))
        except MeasureError:
            # An input whose two cells are equal has no slope, so it has no relative deviation either
            continue
    return worst


def tunes(model, folder, targets=TUNE_TARGETS, sigmas=0.0):
    """Worst read error, longest tune and failed cells of all sixteen at each target, with the unit pulse of
    each target and the comparator's offset at sigmas."""
    generator = random.Random(SEED)
    starts = {cell: math.exp(generator.uniform(*map(math.log, ERASED))) for cell in CELLS}
    model.sigmas = sigmas
    found = {}
    for target in targets:
        for cell in CELLS:
            model.set_read(cell, starts[cell])
        results, after = cosim.tune(model, [(cell, target) for cell in CELLS], folder / f"tune_{target:g}_{sigmas:+g}",
                                    log=lambda *a, **k: None, unit_cycles=unit_cycles_for(target))
        errors = [abs(after.read_current(tuple(result["cell"])) / target - 1) * 100 for result in results]
        failed = sum(1 for result in results if not result["done"])
        found[target] = (max(errors), max(result["cycles"] for result in results), failed)
    model.sigmas = 0.0
    return found


def main():
    runs = sorted(RUNS.glob("*/model.json"))
    if not runs:
        print(f"no model.json under {RUNS}; run the sign-off first", file=sys.stderr)
        return 1
    sets = {name: pairs for name, pairs in WEIGHT_SETS.items()} | random_sets(RANDOM_SETS)
    label = sys.argv[1] if len(sys.argv) > 1 else "the last sign-off run"
    lines = ["Model records", "=============", "",
             "This file is written by scripts/model_records.py (`make model-records`) from the column model that each",
             f"model bench of {label} saved. Every figure here comes from the model, not from a",
             "transistor simulation.", ""]
    lines += ["Transfer derivative", "-------------------", "",
              f"Each input in turn is swept over +-400 nA in 20 nA steps with the others at zero. Sets R1 to R{RANDOM_SETS} are",
              f"drawn log-uniform over 10 nA to 1 uA with seed {SEED}. The figure is the worst deviation over the four inputs in",
              "percent.", ""]
    models = {}
    for path in runs:
        models[path.parent.name] = load(path)
        print(f"read {path}", flush=True)
    header = ["Set"] + list(models)
    table = [header]
    for name, pairs in sets.items():
        table.append([name] + [f"{linearity(model, pairs):.3f}" for model in models.values()])
        print(f"linearity of {name} done", flush=True)
    lines += rst_table(table)
    lines += ["", "Tuning across the weight range", "------------------------------", "",
              "All sixteen cells are tuned by the controller over the model from erased starts of 0.3 nA to 1 nA, with",
              "the comparator at its mean offset and the unit pulse of the datasheet's tuning procedure (one clock up to",
              "100 nA, five above). Each entry gives the worst read error in percent, the longest tune in cycles, and the",
              "count of cells that ended in FAIL.", ""]
    table = [["Target"] + list(models)]
    with tempfile.TemporaryDirectory() as scratch:
        records = {name: tunes(model, Path(scratch) / name) for name, model in models.items()}
    for target in TUNE_TARGETS:
        table.append([f"{target * 1e9:g} nA"] + [f"{records[name][target][0]:.2f}, {records[name][target][1]}, "
                                                 f"{records[name][target][2]}" for name in models])
    lines += rst_table(table)
    lines += ["", "Trims to 1 uA with the comparator's offset", "------------------------------------------", "",
              "The same trims to 1 uA with the comparator's offset at its mean and at 3 sigma either side, from the",
              "model's offset samples, in the same format.", ""]
    table = [["Offset"] + list(models)]
    with tempfile.TemporaryDirectory() as scratch:
        spread = {sigmas: {name: tunes(model, Path(scratch) / name, (1e-6,), sigmas)[1e-6] for name, model in models.items()}
                  for sigmas in OFFSET_SIGMAS}
    for sigmas in OFFSET_SIGMAS:
        label = "mean" if sigmas == 0 else f"mean {sigmas:+g} sigma"
        table.append([label] + [f"{spread[sigmas][name][0]:.2f}, {spread[sigmas][name][1]}, {spread[sigmas][name][2]}"
                                for name in models])
        print(f"1 uA trims at {label} done", flush=True)
    lines += rst_table(table)
    lines += ["", "Output noise", "------------", "",
              "The model's output noise density is white plus flicker, fitted to the .noise of weight set S1. The table",
              "integrates it over wider bands than the dynamic range takes, all below the slowest pole.", ""]
    table = [["Band"] + list(models)]
    for low, high in ((1.0, 1e3), (10.0, 100e3), (1.0, 1e6)):
        table.append([f"{low:g} Hz to {high:g} Hz"] + [f"{model.noise.integrated(low, high) * 1e9:.3f} nA" for model in models.values()])
    lines += rst_table(table)
    OUT.write_text("\n".join(lines) + "\n")
    print(f"wrote {OUT}")
    return 0


def rst_table(rows):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        text.append(f"   * - {row[0]}")
        text += [f"     - {cell}" for cell in row[1:]]
    return text


if __name__ == "__main__":
    sys.exit(main())
