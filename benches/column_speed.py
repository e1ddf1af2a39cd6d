#!/usr/bin/env python3
"""Column simulation cost and conditioning"""

import resource
import sys

from oketune import column, ngspice, pulses, slope, trim

# Cells read in verify, one of each column near each end of the range
VERIFY_CELLS = [("p", 0), ("n", 3), ("p", 5), ("n", 6)]


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_currents():
    """Cells alternately near 100 nA and 1 uA, P and N columns crosswise."""
    return {(name, row): 1e-6 if (row % 2 == 0) == (name == "p") else 100e-9 for name, row in column.CELLS}


corner = ngspice.Corner()
print(f"column simulation cost at {corner.name}", flush=True)
try:
    points = slope.measure(corner)
    charges = {cell: column.INPUT_CHARGE + slope.charge_for(points, current) for cell, current in read_currents().items()}

    # operating points
    started = child_seconds()
    control = ["op", "print i(VIOUT)"]
    for half in column.HALF_RANGE:
        tag = f"{half * 1e9:.0f}"
        control += [f"alter VC_{pin} dc={half * 1e6:.9g}" for pin in column.PINS] + ["op"]
        for row, pin in enumerate(column.PINS):
            control += [f"let line{tag}_{pin} = v(XCOL.CG{row})", f"let pin{tag}_{pin} = v({pin})",
                        f"print line{tag}_{pin} pin{tag}_{pin}"]
    read_body = column.harness(charges, column.mode_logic("read")) + f"\n{column.SOLVER}\n.control\n" + "\n".join(control) + "\n.endc"
    found = ngspice.run(corner, "speed_read_op", ngspice.deck(corner, "column operating points in read", read_body, column.INCLUDES))
    read_points = 1 + len(column.HALF_RANGE)
    print(f"  read operating points: {ngspice.STEPPED['speed_read_op']} of {read_points} with stepping", flush=True)

    # headroom of the control-gate lines and input pins
    levels = [value for name, numbers in found.items() if name.startswith(("line", "pin")) for value in numbers]
    if len(levels) != 2 * len(column.PINS) * len(column.HALF_RANGE):
        raise ngspice.SimulationError(f"expected {4 * len(column.PINS)} line and pin levels, found {len(levels)}")
    low, high, margin = column.headroom(levels, corner.vdd)
    print(f"  lines and pins from {low:.4f} V to {high:.4f} V for halves of "
          f"{column.HALF_RANGE[0] * 1e9:.0f} to {column.HALF_RANGE[1] * 1e9:.0f} nA, "
          f"budget {column.PIN_FLOOR} V to {corner.vdd - column.PIN_CEILING_BELOW_VDD:.2f} V", flush=True)
    verify_body = trim.read_body(charges, corner.vdd, cells=VERIFY_CELLS)
    found = ngspice.run(corner, "speed_verify_op", ngspice.deck(corner, "column operating points in verify", verify_body, column.INCLUDES))
    for name, row in VERIFY_CELLS:
        print(f"  verify of cell {name}{row}: {ngspice.single(found, f'read_{name}{row}') * 1e9:.2f} nA", flush=True)
    print(f"  verify operating points: {ngspice.STEPPED['speed_verify_op']} with stepping", flush=True)
    operating_points = read_points + len(VERIFY_CELLS)
    middle = child_seconds()

    steppings = ngspice.STEPPED["speed_read_op"] + ngspice.STEPPED["speed_verify_op"]
    op_seconds = (middle - started) / operating_points

    # short transient, whose cost row is read at tt only
    tran_seconds = None
    if corner.name == "tt":
        sequence = pulses.Sequence(corner.vdd, {})
        sequence.wait(20e-6)
        for name, row in [("p", 0), ("n", 1)]:
            sequence.set(MODE1=0, MODE0=1, COL=int(name == "p"), **{f"ROW{r}": int(r == row) for r in range(8)})
            sequence.wait(10e-6)
        tran_body = column.harness(charges, waveforms=sequence.waveforms(), ramp=True)
        tran_body += f"\n{column.SOLVER} reltol=1e-5\n.tran 50n {sequence.time:.9g}\n.control\nrun\nprint i(VIOUT)[length(i(VIOUT))-1]\n.endc"
        ngspice.run(corner, "speed_tran", ngspice.deck(corner, "column transient", tran_body, column.INCLUDES))
        tran_seconds = child_seconds() - middle
except (ngspice.SimulationError, ValueError) as error:
    print(f"column speed bench failed: {error}", file=sys.stderr)
    sys.exit(1)
print(f"op_steppings = {steppings}")
print(f"pin_low_v = {low:.4f}")
print(f"pin_high_v = {high:.4f}")
print(f"pin_margin_v = {margin:.4f}")
print(f"op_cpu_s = {op_seconds:.4g}")
if tran_seconds is not None:
    print(f"tran_cpu_s = {tran_seconds:.4g}")
