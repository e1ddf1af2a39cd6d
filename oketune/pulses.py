"""Transients of the column: pulses from bench waveforms, and floating-gate charge taken from them."""

from . import column, ngspice

# Coupling ratios of the cell, as in circuits/fgcell.spice
RATIOS = {"kcg": 0.886, "ks": 0.076, "ktun": 0.026, "kd": 0.012}


def terminals(cell):
    """Column-level nets of a cell: (floating gate, control gate, tunnel line, source, drain)."""
    name, row = cell
    if name == "i":
        return f"FGI{row}", f"CG{row}", "TUNI", "VS", f"IND{row}"
    return f"FG{name.upper()}{row}", f"CG{row}", f"TUN{name.upper()}", "VS", f"BL{name.upper()}"


def charge_measures(cells, start, end, tag=""):
    """.meas lines that give each cell's stored-charge change between two instants in one static state."""
    lines = []
    for cell in cells:
        label = f"{tag}{cell[0]}{cell[1]}"
        nets = [f"xcol.{net.lower()}" for net in terminals(cell)]
        for when, time in (("a", start), ("b", end)):
            for k, net in enumerate(nets):
                lines.append(f".meas tran v{k}_{label}_{when} find v({net}) at={time:.9g}")
        weights = [1.0, -RATIOS["kcg"], -RATIOS["ktun"], -RATIOS["ks"], -RATIOS["kd"]]
        terms = " + ".join(f"({w}) * (v{k}_{label}_b - v{k}_{label}_a)" for k, w in enumerate(weights))
        lines.append(f".meas tran dq_{label} param='{terms}'")
    return lines


def charge_changes(found, cells, tag=""):
    return {cell: ngspice.single(found, f"dq_{tag}{cell[0]}{cell[1]}") for cell in cells}


class Sequence:
    """Piecewise-linear logic levels of the bench pins, built up in time."""

    EDGE = 20e-9

    def __init__(self, vdd, start_levels):
        self.vdd = vdd
        self.levels = {name: 0 for name in column.LOGIC_PINS} | dict(start_levels)
        self.points = {name: [(0.0, self.levels[name])] for name in column.LOGIC_PINS}
        self.time = 0.0

    def wait(self, seconds):
        self.time += seconds

    def set(self, **changes):
        for name, level in changes.items():
            if self.levels[name] != level:
                self.points[name].append((self.time, self.levels[name]))
                self.points[name].append((self.time + self.EDGE, level))
                self.levels[name] = level
        self.time += self.EDGE

    def waveforms(self):
        return {name: " ".join(f"{t:.9g} {level * self.vdd:g}" for t, level in points) for name, points in self.points.items()}


def verify(sequence, row, column_name="p", precharge=2e-6, settle=10e-6):
    """The verify state of one cell, reached through a bit-line precharge as after a pulse."""
    rows = {f"ROW{r}": int(r == row) for r in range(8)}
    mode1, mode0 = column.MODES["verify"]
    sequence.set(MODE1=mode1, MODE0=mode0, COL=int(column_name == "n"), PRECHARGE=1, **rows)
    sequence.wait(precharge)
    sequence.set(PRECHARGE=0)
    sequence.wait(settle)


def pulse(sequence, mode, width, row=None, column_name="p", setup=2e-6, hold=2e-6, precharge=2e-6, settle=10e-6):
    """One tune pulse and the verify state after it, timed as the controller times them."""
    mode1, mode0 = column.MODES[mode]
    rows = {f"ROW{r}": int(r == row) for r in range(8)}
    sequence.set(MODE1=mode1, MODE0=mode0, COL=int(column_name == "n"), **rows)
    sequence.wait(setup)
    sequence.set(PULSE=1)
    sequence.wait(width)
    sequence.set(PULSE=0)
    sequence.wait(hold)
    sequence.set(MODE1=0, MODE0=1, PRECHARGE=1)
    sequence.wait(precharge)
    sequence.set(PRECHARGE=0)
    sequence.wait(settle)
