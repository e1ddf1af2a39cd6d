"""Slope map: gain of one cell against its input device, by read current."""

import math

from . import column, ngspice
from .weights import INPUT_BIAS

# Cell charge offsets from the input device's, volts
OFFSETS = [-0.16 + 0.015 * k for k in range(36)]
ARRAYS = len(OFFSETS) // 2
STEP = 10e-9

# Bit line below VDD in read, as the clamp's reference is set
CLAMP_DROP = 0.25


def clamp_drop(corner):
    """Bit line below VDD in read, from the column itself with every cell at its input device's charge.

    The clamp settles some tens of millivolts away from its reference, by corner, and a cell near the
    edge of saturation changes its gain with the drain voltage, so the map is taken at this level.
    """
    charges = {cell: column.INPUT_CHARGE for cell in column.CELLS}
    lines = [column.harness(charges, column.mode_logic("read")), column.SOLVER, ".control", "op",
             "let drop = v(VDD) - (v(xcol.blp) + v(xcol.bln)) / 2", "print drop"]
    lines += column.comp_lines("level")
    lines.append(".endc")
    found = ngspice.run(corner, "clamp_level", ngspice.deck(corner, "bit-line level in read", "\n".join(lines), column.INCLUDES))
    column.check_comp(found, corner.vdd, "clamp_level")
    drop = ngspice.single(found, "drop")
    if not 0 < drop < corner.vdd / 2:
        raise ngspice.SimulationError(f"the bit lines sit {drop:.3f} V below VDD in read, outside any clamp level")
    return drop


def deck_body(corner, input_charge, drop=CLAMP_DROP):
    """Row 0 of several array copies, each with two cells at their own charge, bit lines drop below VDD."""
    lines = ["VDD VDD 0 {vdd}", "VSS VSS 0 0", f"VBL BL 0 {{vdd-{drop:.6g}}}", "VX X 0 0"]
    for a in range(ARRAYS):
        p, n = OFFSETS[2 * a], OFFSETS[2 * a + 1]
        rows = " ".join(f"CG{a}_{r}" for r in range(8))
        inds = " ".join(f"IND{a}_{r}" for r in range(8))
        fgs = " ".join(f"FG{c}{a}_{r}" for c in "PNI" for r in range(8))
        lines.append(f"XA{a} VDD VSS VSS VSS VSS BLP{a} BLN{a} {rows} {inds} {fgs} vmm_array")
        lines.append(f"VMP{a} BLP{a} BL 0")
        lines.append(f"VMN{a} BLN{a} BL 0")
        lines.append(f"VDI{a} IND{a}_0 CG{a}_0 0")
        lines.append(f"IIN{a} CG{a}_0 0 {INPUT_BIAS}")
        lines.append(f"GIN{a} CG{a}_0 0 X 0 {STEP}")
        for r in range(8):
            lines.append(f"NI{a}_{r} FGI{a}_{r} CG{a}_{r} VSS VDD IND{a}_{r} fgcell vq={input_charge}")
            lines.append(f"NP{a}_{r} FGP{a}_{r} CG{a}_{r} VSS VDD BLP{a} fgcell vq={input_charge + p if r == 0 else 1.5}")
            lines.append(f"NN{a}_{r} FGN{a}_{r} CG{a}_{r} VSS VDD BLN{a} fgcell vq={input_charge + n if r == 0 else 1.5}")
            if r:
                lines.append(f"VOFF{a}_{r} CG{a}_{r} 0 {{vdd}}")
                lines.append(f"VOFFD{a}_{r} IND{a}_{r} 0 {{vdd}}")
    lines.append(".dc VX -1 1 1")
    lines.append(".control")
    lines.append("run")
    for a in range(ARRAYS):
        for c in "PN":
            name = f"i{c.lower()}{a}"
            lines.append(f"let {name} = i(VM{c}{a})")
            lines.append(f"print {name}[0] {name}[1] {name}[2]")
    lines.append(".endc")
    return "\n".join(lines)


def measure(corner, input_charge=None):
    """Return [(read current, slope, charge offset)] sorted by read current.

    Offsets are taken from the input device's charge, the column's INPUT_CHARGE unless given.
    """
    if input_charge is None:
        input_charge = column.INPUT_CHARGE
    drop = clamp_drop(corner)
    body = deck_body(corner, input_charge, drop)
    found = ngspice.run(corner, "slope_map", ngspice.deck(corner, "slope map", body, ["circuits/fgcell.spice"]))
    points = []
    for a in range(ARRAYS):
        for c in "pn":
            currents = [ngspice.single(found, f"i{c}{a}[{k}]") for k in range(3)]
            read = currents[1]
            slope = (currents[2] - currents[0]) / (2 * STEP)
            points.append((read, slope, OFFSETS[2 * a + (c == "n")]))
    points.sort()
    with open(corner.folder / "slope_map.csv", "w") as table:
        table.write(f"# bit lines {drop:.4f} V below VDD, as the clamp holds them in read\n")
        table.write("read_a,slope,charge_offset_v\n")
        table.writelines(f"{read:.6e},{gain:.6e},{offset:.4f}\n" for read, gain, offset in points)
    return points


def _fit(xs, ys, degree=7):
    """Least-squares polynomial, which smooths the scatter of mismatched cells."""
    import numpy as np

    if len(xs) <= degree:
        raise ValueError("the slope map has too few points for a fit")
    return np.polynomial.Polynomial.fit(xs, ys, degree)


def slope_at(points, read_current):
    """Slope at a read current, from a smooth fit of the slope-to-current ratio against log current.

    Each point of the map is a different cell, so with mismatch the points scatter; a cubic fit
    in the logarithm of current follows the trend of the inversion level rather than one cell.
    """
    if read_current <= 0:
        raise ValueError("a read current must be positive")
    reads = [math.log(point[0]) for point in points]
    x = math.log(read_current)
    if not min(reads) <= x <= max(reads):
        raise ValueError(f"read current {read_current:.3g} A lies outside the slope map")
    ratio = _fit(reads, [point[1] / point[0] for point in points])
    return read_current * float(ratio(x))


def charge_for(points, read_current):
    """Charge offset that gives a read current, from a smooth fit of log current against charge."""
    offsets = [point[2] for point in points]
    logs = _fit(offsets, [math.log(point[0]) for point in points])
    x = math.log(read_current)
    low, high = min(offsets), max(offsets)
    if not min(logs(low), logs(high)) <= x <= max(logs(low), logs(high)):
        raise ValueError(f"read current {read_current:.3g} A lies outside the charge table")
    for _ in range(60):
        middle = (low + high) / 2
        if (logs(middle) - x) * (logs(low) - x) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def log_slope(points, read_current):
    """d ln(read current) / d charge at a read current, from the same fit."""
    offsets = [point[2] for point in points]
    logs = _fit(offsets, [math.log(point[0]) for point in points])
    return float(logs.deriv()(charge_for(points, read_current)))
