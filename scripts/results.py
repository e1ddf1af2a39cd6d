#!/usr/bin/env python3
"""Results tables of the README and the datasheet, from the last sign-off run"""

import re
import sys
from pathlib import Path

RUNS = [Path("build/signoff/column/spec/table.md"), Path("build/signoff/vmm_array/spec/table.md")]
START, END = "<!-- results: written by scripts/results.py -->", "<!-- end of results -->"
RST_START, RST_END = ".. results: written by scripts/results.py", ".. end of results"


def rows(run):
    if not run.exists():
        raise SystemExit(f"{run} is missing; run the sign-off first")
    lines = [line for line in run.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise SystemExit(f"{run} holds no rows")
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[:1] + lines[2:]]


def combined():
    """The column's rows, then the drawn array's, under the column's header."""
    tables = [rows(run) for run in RUNS]
    for run, table in zip(RUNS[1:], tables[1:]):
        if len(table[0]) != len(tables[0][0]):
            raise SystemExit(f"{run} has {len(table[0])} columns against {len(tables[0][0])}")
    return tables[0] + [row for table in tables[1:] for row in table[1:]]


def markdown(table, label):
    text = [START, "", label, ""]
    text.append("| " + " | ".join(table[0]) + " |")
    text.append("|" + "---|" * len(table[0]))
    text += ["| " + " | ".join(row) + " |" for row in table[1:]]
    return "\n".join(text + ["", END])


def rst(table, label):
    text = [RST_START, "", label, "", ".. list-table::", "   :header-rows: 1", ""]
    for row in table:
        text.append("   * - " + (row[0] or " "))
        text += [f"     - {cell or ' '}" for cell in row[1:]]
    return "\n".join(text + ["", RST_END])


def replace(path, block, start, end):
    text = path.read_text()
    pattern = re.compile(re.escape(start) + ".*?" + re.escape(end), re.S)
    if pattern.search(text):
        text = pattern.sub(lambda _: block, text)
    elif "RESULTS_TABLE" in text:
        text = text.replace("RESULTS_TABLE", block)
    else:
        raise SystemExit(f"{path} has no place for the results")
    path.write_text(text)
    print(f"wrote the results into {path}")


label = (sys.argv[1] if len(sys.argv) > 1 else "From the last sign-off run.")
table = combined()
replace(Path("README.md"), markdown(table, label), START, END)
replace(Path("doc/datasheet.rst"), rst(table, label), RST_START, RST_END)
