#!/usr/bin/env python3
"""Extracted array without its shorted dummies

Reads the array that `signoff extract` wrote and drops every device whose terminals all lie on one net.
Such a device carries no current and its capacitances join a net to itself, so the netlist that the
column's benches simulate is the same circuit with about 80 fewer devices. The output is a build product,
never committed.
"""

import sys
from pathlib import Path

SOURCE = Path("build/extracted/vmm_array.spice")
TARGET = Path("build/extracted/vmm_array_lean.spice")


def terminals(line):
    """Nets of an instance line: the words after its name, up to the model name."""
    words = line.split()
    nets = []
    for word in words[1:]:
        if "=" in word or word.startswith("sky130_"):
            break
        nets.append(word.upper())
    return nets


def lean(text):
    """The netlist without shorted devices, and the names of those dropped."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError("the extracted netlist holds no subcircuit")
    kept, dropped = [], []
    for line in lines:
        if line[:1] in "xXmM":
            nets = terminals(line)
            if len(nets) < 2:
                raise ValueError(f"cannot read the terminals of: {line}")
            if len(set(nets)) == 1:
                dropped.append(line.split()[0])
                continue
        kept.append(line)
    return "\n".join(kept) + "\n", dropped


def main():
    if not SOURCE.exists():
        sys.exit(f"{SOURCE} is missing; run signoff extract first")
    text, dropped = lean(SOURCE.read_text())
    TARGET.write_text(text)
    print(f"wrote {TARGET} without {len(dropped)} shorted devices")


if __name__ == "__main__":
    main()
