"""Stand-in column for the controller tests: each cell's log read current moves a fixed step per unit width."""

import math

CELLS = [(kind, row) for kind in "pn" for row in range(8)]


class StandInColumn:
    """Every cell alike, with a program step of program_step_pct per unit and an erase step ratio times that."""

    unit_width = 2e-6

    def __init__(self, program_step_pct=0.5, ratio=1.0, start=0.5e-9, dead=()):
        self.program_step = math.log1p(program_step_pct / 100)
        self.erase_step = self.program_step * ratio
        self.dead = set(dead)
        self.logs = {cell: math.log(start) for cell in CELLS}
        self.history = []

    def set_read(self, cell, current):
        self.logs[cell] = math.log(current)

    def read_current(self, cell):
        return math.exp(self.logs[cell])

    def pulse(self, cell, polarity, width):
        if polarity not in ("program", "erase"):
            raise ValueError(f"pulse polarity {polarity}")
        self.history.append((cell, polarity, width))
        if cell in self.dead:
            return
        step = self.program_step if polarity == "program" else -self.erase_step
        self.logs[cell] += step * width / self.unit_width

    def above(self, cell, target):
        return self.logs[cell] > math.log(target)


class BrokenColumn(StandInColumn):
    """A column model that fails on its first pulse."""

    def pulse(self, cell, polarity, width):
        raise ArithmeticError("the stand-in column fails on every pulse")
