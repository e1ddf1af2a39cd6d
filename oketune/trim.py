"""Trim search: set every cell's stored charge so that its read current meets a target."""

import math

from . import column, ngspice, slope

# Comparator reference of the trim reads
# A trim read takes its cell through the mirror while the comparator senses the other column's cell on the
# same row. The reference lies between the trim targets, because an operating point with the comparator at
# balance, where its summing node rests on the followers' leakage, failed every stepping at fs_cold.
READ_REFERENCE = 200e-9


def read_body(charges, vdd, cells=column.CELLS, target=READ_REFERENCE):
    """Verify of each cell in turn, its column steered to IOUT by selecting the other column."""
    lines = [column.harness(charges, column.mode_logic("verify", 0, "p"), target=target), column.SOLVER, ".control"]
    for name, row in cells:
        for r in range(8):
            lines.append(f"alter VL_ROW{r} dc={vdd if r == row else 0}")
        lines.append(f"alter VL_COL dc={vdd if name == 'p' else 0}")
        lines.append("op")
        sign = "" if name == "p" else "-"
        lines.append(f"let read_{name}{row} = {sign}i(VIOUT)")
        lines.append(f"print read_{name}{row}")
        lines += column.comp_lines(f"{name}{row}")
    lines.append(".endc")
    return "\n".join(lines)


def read_cells(corner, charges, label, target=READ_REFERENCE):
    """Read current of every cell through the column's read path."""
    body = read_body(charges, corner.vdd, target=target)
    found = ngspice.run(corner, label, ngspice.deck(corner, f"cell reads {label}", body, column.INCLUDES))
    column.check_comp(found, corner.vdd, label)
    return {(name, row): ngspice.single(found, f"read_{name}{row}") for name, row in column.CELLS}


def trim(corner, points, targets, label, tolerance=1e-3, rounds=4, log=print, loose=()):
    """Charges that meet the targets, and the read currents found with them.

    Cells in loose need only land within 40% of their target (an erased cell, for example).
    """
    charges = {cell: column.INPUT_CHARGE + slope.charge_for(points, targets[cell]) for cell in column.CELLS}
    reads = {}
    for attempt in range(rounds):
        reads = read_cells(corner, charges, f"{label}_read{attempt}")
        errors = {cell: reads[cell] / targets[cell] - 1 for cell in column.CELLS}
        worst = max(abs(error) for cell, error in errors.items() if cell not in loose)
        if any(abs(errors[cell]) > 0.4 for cell in loose):
            worst = max(worst, tolerance * 2)
        log(f"  trim {label} round {attempt}: worst read error {worst * 100:.3f}%")
        if worst <= tolerance:
            return charges, reads
        for cell in column.CELLS:
            if reads[cell] <= 0:
                raise ngspice.SimulationError(f"cell {cell} reads {reads[cell]:.3g} A, so no trim can follow")
            within = min(max(reads[cell], points[0][0] * 1.2), points[-1][0] / 1.2)
            charges[cell] += math.log(targets[cell] / reads[cell]) / slope.log_slope(points, within)
    raise ngspice.SimulationError(f"trim {label} left a read error of {worst * 100:.3f}% after {rounds} rounds")


def trim_once(corner, points, targets, label, log=print):
    """Charges from the slope map and one correction round, without a read to confirm them.

    The correction uses the local slope of the map, so a cell whose first read is within a few
    tens of percent lands within a few tenths of a percent, which is all that a sweep of the
    transfer derivative needs.
    """
    charges = {cell: column.INPUT_CHARGE + slope.charge_for(points, targets[cell]) for cell in column.CELLS}
    reads = read_cells(corner, charges, f"{label}_read0")
    worst = max(abs(reads[cell] / targets[cell] - 1) for cell in column.CELLS)
    log(f"  trim {label}: first read error {worst * 100:.3f}%, corrected once")
    for cell in column.CELLS:
        if reads[cell] <= 0:
            raise ngspice.SimulationError(f"cell {cell} reads {reads[cell]:.3g} A, so no trim can follow")
        within = min(max(reads[cell], points[0][0] * 1.2), points[-1][0] / 1.2)
        charges[cell] += math.log(targets[cell] / reads[cell]) / slope.log_slope(points, within)
    return charges
