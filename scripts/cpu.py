#!/usr/bin/env python3
"""Run times of every bench in the last sign-off run, for the README"""

import re
import sys
from pathlib import Path

RUN = Path("build/signoff/column/spec")
START, END = "<!-- cpu: written by scripts/cpu.py -->", "<!-- end of cpu -->"

if not RUN.is_dir():
    sys.exit(f"{RUN} is missing; run the sign-off first")
lines = [START, "", "Seconds from the first to the last file of each run, one ngspice thread a run, in the last sign-off",
         "run on this machine (8 cores). A run that stopped early counts only the time until it stopped, and the",
         "reruns of the planted faults are not counted.", "",
         "| Bench | Runs | Mean s | Longest s | Corners and samples |", "|---|---|---|---|---|"]
total = 0.0
for bench in sorted(path for path in RUN.iterdir() if path.is_dir()):
    times, names = [], []
    for run in sorted(path for path in bench.iterdir() if path.is_dir()):
        stamps = [item.stat().st_mtime for item in run.rglob("*") if item.is_file()]
        if stamps:
            times.append(max(stamps) - min(stamps))
            names.append(run.name)
    total += sum(times)
    if times:
        lines.append(f"| {bench.name} | {len(times)} | {sum(times) / len(times):.0f} | {max(times):.0f} | {', '.join(names)} |")
lines += ["", f"Added up, the runs took {total / 60:.0f} minutes. That sum counts time spent waiting for a core as well, so it",
          "is an upper bound on their CPU time, which the whole sign-off must keep within 200 minutes.", "", END]
block = "\n".join(lines)
readme = Path("README.md")
text = readme.read_text()
pattern = re.compile(re.escape(START) + ".*?" + re.escape(END), re.S)
text = pattern.sub(lambda _: block, text) if pattern.search(text) else text.replace("CPU_TABLE", block)
readme.write_text(text)
print("wrote the run times into README.md")
