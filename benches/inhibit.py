#!/usr/bin/env python3
"""Program inhibit bench: channel current of every unselected cell during a program pulse"""

import sys

from oketune import column, ngspice, slope

SELECTED = ("p", 2)
NEIGHBOURS = 1e-6

corner = ngspice.Corner()
print(f"program inhibit bench at {corner.name}", flush=True)
try:
    points = slope.measure(corner)
    charges = {cell: column.INPUT_CHARGE + slope.charge_for(points, NEIGHBOURS) for cell in column.CELLS}
    logic = column.mode_logic("program", SELECTED[1], SELECTED[0]) | {"PULSE": 1}
    devices = column.cell_devices(corner.netlist.read_text())
    lines = [column.harness(charges, logic), ".options klu", ".control", "op"]
    for name, row in column.CELLS:
        device = f"@m.xcol.xarray.{devices[(name, row)]}.msky130_fd_pr__pfet_g5v0d10v5[id]"
        lines += [f"let channel_{name}{row} = abs({device})", f"print channel_{name}{row}"]
    lines += ["print v(xcol.vs) v(xcol.blp) v(xcol.bln) v(xcol.cg0) v(xcol.cg2)", ".endc"]
    found = ngspice.run(corner, "inhibit", ngspice.deck(corner, "program pulse operating point", "\n".join(lines), column.INCLUDES))
    currents = {cell: ngspice.single(found, f"channel_{cell[0]}{cell[1]}") for cell in column.CELLS}
except (ngspice.SimulationError, ValueError) as error:
    print(f"inhibit bench failed: {error}", file=sys.stderr)
    sys.exit(1)
for cell, current in currents.items():
    role = "selected" if cell == SELECTED else "same column" if cell[0] == SELECTED[0] else "same row" if cell[1] == SELECTED[1] else "other"
    print(f"  cell {cell[0]}{cell[1]} ({role}): {current * 1e9:.4g} nA")
inhibited = [current for cell, current in currents.items() if cell[0] == SELECTED[0] and cell != SELECTED]
print(f"selected_ua = {currents[SELECTED] * 1e6:.6g}")
print(f"inhibited_na = {max(inhibited) * 1e9:.6g}")
