#!/usr/bin/env python3
"""Datasheet plots from the last sign-off run"""

import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from oketune import sweeps
from oketune.measures import sample_at

RUN = Path("build/signoff/column/spec")
OUT = Path("doc/plots")


def transfer_plot():
    folder = RUN / "linearity"
    # the first tt run that wrote every staircase; a run that stopped early is named in the log, not drawn
    runs = sorted(folder.glob("tt*")) if folder.exists() else []
    complete = [run for run in runs if all((run / f"{name}_staircase.txt").exists() for name in ("s1", "s3"))]
    for run in runs:
        if run not in complete:
            print(f"skipping {run}, which wrote no staircase for S1 and S3")
    if not complete:
        raise SystemExit(f"no complete linearity run under {folder}; run the sign-off first")
    run = complete[0]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    _, instants, _ = sweeps.staircase()
    for name in ("s1", "s3"):
        path = run / f"{name}_staircase.txt"
        if not path.exists():
            raise SystemExit(f"missing {path}")
        columns = sweeps.read_columns(path, 10)
        for index in range(1, 5):
            plus = sample_at(columns[0], columns[2 * index - 1], instants[index], 1e-9)
            minus = sample_at(columns[0], columns[2 * index], instants[index], 1e-9)
            x = [(p - m) * 1e9 for p, m in zip(plus, minus)]
            out = [value * 1e6 for value in sample_at(columns[0], columns[9], instants[index], 1e-9)]
            upper.plot(x, out, label=f"{name.upper()} input {index}")
            slopes = [(b - a) / (d - c) * 1e3 for a, b, c, d in zip(out, out[1:], x, x[1:])]
            mean = (out[-1] - out[0]) / (x[-1] - x[0]) * 1e3
            lower.plot([(c + d) / 2 for c, d in zip(x, x[1:])], [(s / mean - 1) * 100 for s in slopes])
    upper.set_ylabel("IOUT (uA)")
    upper.legend(fontsize=6, ncol=2)
    lower.set_ylabel("slope deviation (%)")
    lower.set_xlabel("differential input x (nA)")
    figure.suptitle(f"Transfer at {run.name}, extracted array, sign-off linearity bench", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "transfer.png", dpi=90)
    print(f"wrote {OUT / 'transfer.png'} from {run}")


def slope_plot():
    figure, axis = plt.subplots(figsize=(6, 3.5))
    found = False
    for run in sorted((RUN / "function").glob("*")):
        path = run / "slope_map.csv"
        if not path.exists():
            continue
        with open(path) as table:
            rows = list(csv.DictReader(line for line in table if not line.startswith("#")))
        reads = [float(row["read_a"]) for row in rows]
        ratios = [float(row["slope"]) / (read / 500e-9) for row, read in zip(rows, reads)]
        axis.semilogx([read * 1e9 for read in reads], ratios, label=run.name)
        found = True
    if not found:
        raise SystemExit("no slope map under the function runs; run the sign-off first")
    axis.set_xlabel("cell read current (nA)")
    axis.set_ylabel("slope / current ratio")
    axis.legend(fontsize=7)
    axis.set_title("Slope map by corner, extracted array, sign-off function bench", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "slope_map.png", dpi=90)
    print(f"wrote {OUT / 'slope_map.png'}")


def model_run(corner="tt"):
    folder = RUN / "model" / corner
    if not (folder / "model.json").exists():
        raise SystemExit(f"no model bench run at {corner} under {RUN / 'model'}; run the sign-off first")
    return folder


def tune_plot():
    folder = model_run()
    path = folder / "tune_sequence.csv"
    if not path.exists():
        raise SystemExit(f"missing {path}")
    with open(path) as table:
        rows = list(csv.DictReader(table))
    cycles = [int(row["cycle"]) for row in rows]
    reads = [float(row["read_a"]) * 1e9 for row in rows]
    colours = ["tab:red" if row["polarity"] == "program" else "tab:blue" for row in rows]
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.semilogy(cycles, reads, color="0.6", linewidth=0.8)
    axis.scatter(cycles, reads, c=colours, s=8)
    axis.axhline(100, color="k", linestyle=":", linewidth=0.8)
    axis.set_xlabel("tune/read cycle (red program, blue erase)")
    axis.set_ylabel("read current after the pulse (nA)")
    axis.set_title("Cell P2 from erased to 100 nA, model under the controller, tt, sign-off model bench", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "tune_sequence.png", dpi=90)
    print(f"wrote {OUT / 'tune_sequence.png'} from {path}")


def noise_plot():
    from oketune.model import load

    folders = [model_run(corner) for corner in ("tt", "ff_hot")]
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for folder in folders:
        path = folder / "model_noise_density.txt"
        if not path.exists():
            raise SystemExit(f"missing {path}")
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
        frequencies = [float(row[0]) for row in rows]
        density = [float(row[1]) * 1e12 for row in rows]
        model = load(folder / "model.json")
        axis.loglog(frequencies, density, label=f"{folder.name}, .noise")
        axis.loglog(frequencies, [model.noise.density(f) ** 0.5 * 1e12 for f in frequencies], linestyle="--",
                    label=f"{folder.name}, model fit")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (pA/rtHz)")
    axis.legend(fontsize=7)
    axis.set_title("Output noise at weight set S1, extracted array, sign-off model bench", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "noise.png", dpi=90)
    print(f"wrote {OUT / 'noise.png'}")


def ac_plot():
    folder = model_run()
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for index in range(1, 5):
        path = folder / f"model_ac_input{index}.txt"
        if not path.exists():
            raise SystemExit(f"missing {path}")
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
        frequencies = [float(row[0]) for row in rows]
        gains = [float(row[1]) for row in rows]
        axis.semilogx(frequencies, [20 * math.log10(g / gains[0]) for g in gains], label=f"input {index}")
    axis.axhline(-3, color="k", linestyle=":", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|IOUT / x| relative to low frequency (dB)")
    axis.legend(fontsize=7)
    axis.set_title("Small-signal response at weight set S1, tt, extracted array, sign-off model bench", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "ac.png", dpi=90)
    print(f"wrote {OUT / 'ac.png'}")


OUT.mkdir(parents=True, exist_ok=True)
try:
    transfer_plot()
    slope_plot()
    tune_plot()
    noise_plot()
    ac_plot()
except SystemExit as stop:
    print(stop, file=sys.stderr)
    sys.exit(1)
