"""Controller logic checks"""

import copy
import math
import random
import subprocess
from pathlib import Path

from . import cosim

MAX_CYCLES = 100
CELLS = [(kind, row) for kind in "pn" for row in range(8)]

APPROACH, BACK_OFF, FINISH, STOPPED = "approach", "back-off", "finish", "stopped"
EXPECTED = {APPROACH: "program", BACK_OFF: "erase", FINISH: "program"}

# A width within this fraction of a unit counts as a whole number of units
WIDTH_TOLERANCE = 1e-3


def code_of(width, unit_width):
    """Code of a pulse from its width, (code + 1) units; None when the width is no whole number of units."""
    units = width / unit_width
    if abs(units - round(units)) > WIDTH_TOLERANCE or round(units) < 1:
        return None
    return round(units) - 1


def sequence(pulses, unit_width):
    """Follow a tune's pulses through the tuning sequence.

    pulses is a list of (polarity, width in seconds, COMP after the pulse). Returns the first departure from
    the sequence as a sentence (None when there is none), the phase reached, and the pulses of each phase.
    """
    phase, code = APPROACH, 0
    counts = {APPROACH: 0, BACK_OFF: 0, FINISH: 0}
    for number, (polarity, width, comp) in enumerate(pulses, start=1):
        if phase == STOPPED:
            return f"pulse {number} follows the finish's crossing, where the controller stops", phase, counts
        wanted = (EXPECTED[phase], 0 if phase == FINISH else code)
        found = code_of(width, unit_width)
        if found is None:
            return f"pulse {number} is {width * 1e6:.3f} us wide, no whole number of units", phase, counts
        if (polarity, found) != wanted:
            return (f"pulse {number} is {polarity} at code {found} where the {phase} calls for "
                    f"{wanted[0]} at code {wanted[1]}"), phase, counts
        if comp not in (0, 1, False, True):
            return f"pulse {number} has no decision on COMP after it", phase, counts
        counts[phase] += 1
        if phase == APPROACH:
            phase, code = (BACK_OFF, 0) if comp else (APPROACH, code + 1)
        elif phase == BACK_OFF:
            phase, code = (FINISH, 0) if not comp else (BACK_OFF, code + 1)
        elif comp:
            phase = STOPPED
    return None, phase, counts


def program_step(array, cell, target):
    """Read-current factor of one code-0 program pulse on the cell at the target, from a copy of the array."""
    trial = copy.deepcopy(array)
    trial.set_read(cell, target)
    trial.pulse(cell, "program", trial.unit_width)
    factor = trial.read_current(cell) / target
    if not factor > 1:
        raise ValueError(f"a code-0 program pulse does not raise cell {cell} at {target:.3g} A")
    return factor


def judge(result, unit_width, step, expect="done"):
    """Problems of one tune, and a plain note on its outcome.

    expect is "done" where the target is in reach, "fail" for a cell that cannot reach it, and "either"
    where a FAIL at exactly 100 cycles after a valid sequence means that the target is out of reach.
    step is the factor of one code-0 program pulse at the target.
    """
    problems = []
    pulses = result["pulses"]
    departure, phase, counts = sequence(pulses, unit_width)
    if departure:
        problems.append(departure)
    if result.get("stray_strobes"):
        problems.append(f"{result['stray_strobes']} strobes with no pulse before them")
    done, fail, cycles = bool(result["done"]), bool(result["fail"]), result["cycles"]
    if cycles != len(pulses):
        problems.append(f"the controller counts {cycles} cycles for {len(pulses)} pulses")
    if done and fail:
        problems.append("DONE and FAIL together")
    elif done:
        if phase != STOPPED:
            problems.append(f"DONE in the {phase}, before the finish's crossing")
        if cycles is None or cycles > MAX_CYCLES:
            problems.append(f"DONE after {cycles} cycles, over {MAX_CYCLES}")
        final = result.get("final_read")
        if final is None:
            problems.append("no final read")
        elif not result["target"] <= final <= result["target"] * step:
            problems.append(f"final read {final * 1e9:.4f} nA outside {result['target'] * 1e9:.4f} nA "
                            f"to one code-0 program step above it")
        if expect == "fail":
            problems.append("DONE on a cell that cannot reach its target")
    elif fail:
        if cycles != MAX_CYCLES:
            problems.append(f"FAIL after {cycles} cycles, not {MAX_CYCLES}")
        if phase == STOPPED:
            problems.append("FAIL after the finish's crossing")
        if expect == "done":
            problems.append("FAIL on a target in reach")
    else:
        problems.append("neither DONE nor FAIL")

    phases = f"{counts[APPROACH]} approach, {counts[BACK_OFF]} back-off, {counts[FINISH]} finish pulses"
    if done:
        error = (result["final_read"] / result["target"] - 1) * 100 if result.get("final_read") else math.nan
        note = f"DONE after {cycles} cycles ({phases}), final read {error:+.3f}% from the target"
    elif fail:
        note = f"FAIL after {cycles} cycles ({phases})"
        if expect == "either" and not problems:
            note += ", target out of reach in 100 cycles"
    else:
        note = f"no stop after {len(pulses)} pulses"
    return problems, note


class DeadCell:
    """A column in which one cell takes no charge from any pulse."""

    def __init__(self, array, cell):
        self.array = array
        self.cell = cell
        self.unit_width = array.unit_width

    def set_read(self, cell, current):
        self.array.set_read(cell, current)

    def read_current(self, cell):
        return self.array.read_current(cell)

    def pulse(self, cell, polarity, width):
        if cell != self.cell:
            self.array.pulse(cell, polarity, width)

    def above(self, cell, target):
        return self.array.above(cell, target)


def start_for(array, cell, pulses, goal, low, high, rounds=60):
    """Start read from which the pulses, as (polarity, code), leave the cell at goal; bisection in log."""
    def after(start):
        trial = copy.deepcopy(array)
        trial.set_read(cell, start)
        for polarity, code in pulses:
            trial.pulse(cell, polarity, (code + 1) * trial.unit_width)
        return trial.read_current(cell)
    if not after(low) < goal < after(high):
        raise ValueError(f"no start between {low:.3g} A and {high:.3g} A leads to {goal:.3g} A")
    for _ in range(rounds):
        middle = math.sqrt(low * high)
        if after(middle) < goal:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def residual_steps(array, cell, pulses, target, step):
    """Where the cell stands after the first pulses of a run, in code-0 program steps from the target."""
    trial = copy.deepcopy(array)
    for polarity, width, _ in pulses:
        trial.pulse(cell, polarity, width)
    return math.log(trial.read_current(cell) / target) / math.log(step)


# Approach of 40 pulses, codes 0 to 39, and back-off of 5, codes 0 to 4
APPROACH_PULSES = [("program", code) for code in range(40)]
BACK_OFF_PULSES = [("erase", code) for code in range(5)]


def cases(factory, seed=11):
    """Bench cases as (name, array, jobs, expect, residual phase); factory(ratio) makes a nominal column.

    The residual cases place the cell 1.5 code-0 program steps past the target at the end of the approach,
    or of the back-off, of the stop rule's design review case.
    """
    target = 100e-9
    found = []

    def single(name, cell, start, ratio=1.0, expect="done", wrap=None, residual=None):
        array = factory(ratio)
        array.set_read(cell, start)
        if wrap:
            array = wrap(array)
        found.append((name, array, [(cell, target)], expect, residual))

    nominal = factory(1.0)
    step = program_step(nominal, ("p", 1), target)
    above = start_for(nominal, ("p", 1), APPROACH_PULSES, target * step ** 1.5, target * 1e-4, target)
    below = start_for(nominal, ("n", 2), APPROACH_PULSES + BACK_OFF_PULSES, target / step ** 1.5, target * 1e-4, target)
    single("erased_0.5nA", ("p", 0), 0.5e-9)
    single("approach_residual_1.5_steps_above", ("p", 1), above, residual=APPROACH)
    single("back_off_residual_1.5_steps_below", ("n", 2), below, residual=BACK_OFF)
    single("erase_program_ratio_0.3", ("p", 3), 0.5e-9, ratio=0.3)
    single("erase_program_ratio_3.3", ("n", 3), 0.5e-9, ratio=3.3)
    single("start_1pA", ("p", 4), 1e-12)
    single("start_1pA_ratio_0.3", ("n", 4), 1e-12, ratio=0.3)
    single("start_above_target", ("p", 5), target * 1.2)
    single("dead_cell_fails_at_100", ("n", 6), 0.5e-9, expect="fail", wrap=lambda array: DeadCell(array, ("n", 6)))

    # Every cell once, in a random order, to a log-uniform target from an erased start
    draw = random.Random(seed)
    array = factory(1.0)
    order = list(CELLS)
    draw.shuffle(order)
    jobs = []
    for cell in order:
        array.set_read(cell, draw.uniform(0.3e-9, 1e-9))
        jobs.append((cell, math.exp(draw.uniform(math.log(10e-9), math.log(1e-6)))))
    found.append((f"random_order_seed_{seed}", array, jobs, "either", None))
    return found


RULE_NAMES = {
    "reset_state": "MODE read, PULSE, PRECHARGE and STROBE low in reset and until the first START",
    "unknown": "no unknown output after reset",
    "pulse_mode": "PULSE only in program or erase",
    "verify_only": "PRECHARGE and STROBE only in verify",
    "row_select": "one row selected outside read, the addressed one",
    "column_select": "COL equal to the job's column outside read",
}


def run(factory, folder, log=print, controller=cosim.CONTROLLER, seed=11):
    """Run every case under the controller; return the checks as (name, passed, detail)."""
    checks = []
    rules = {name: 0 for name in RULE_NAMES}
    for name, array, jobs, expect, residual in cases(factory, seed):
        log(f"case {name}: {len(jobs)} tune{'s' if len(jobs) > 1 else ''}")
        before = copy.deepcopy(array)
        results, _ = cosim.tune(array, jobs, folder / name, log=log, controller=controller)
        for result in results:
            for rule, count in result["rules"].items():
                rules[rule] += count
            reference = before.array if isinstance(before, DeadCell) else before
            step = program_step(reference, result["cell"], result["target"])
            problems, note = judge(result, before.unit_width, step, expect)
            label = name if len(jobs) == 1 else f"{name}.{result['cell'][0]}{result['cell'][1]}"
            if residual and result["pulses"]:
                _, _, counts = sequence(result["pulses"], before.unit_width)
                count = counts[APPROACH] + (counts[BACK_OFF] if residual == BACK_OFF else 0)
                steps = residual_steps(before, result["cell"], result["pulses"][:count], result["target"], step)
                note += f", {steps:+.2f} steps from the target after the {residual}"
            checks.append((label, not problems, "; ".join([note] + problems)))
    for rule, text in RULE_NAMES.items():
        checks.append((f"rule.{rule}", rules[rule] == 0, f"{text}: broken on {rules[rule]} clocks"))
    return checks


RESET_TEST = cosim.ROOT / "benches/reset_test.sv"


def reset_figures(text):
    """unknown_outputs and reset_level_errors from the reset test's output; ValueError when either is missing."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name in ("unknown_outputs", "reset_level_errors"):
            if name in found or not value.strip().isdigit():
                raise ValueError(f"the reset test printed a garbled or repeated line: {line}")
            found[name] = int(value)
    if set(found) != {"unknown_outputs", "reset_level_errors"}:
        raise ValueError("the reset test printed no unknown_outputs or no reset_level_errors")
    return found["unknown_outputs"], found["reset_level_errors"]


def reset_test(folder, controller=cosim.CONTROLLER, log=print):
    """Build and run the reset test in Icarus; return unknown output bits, level errors and the output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_test.vvp"
    image.unlink(missing_ok=True)
    log(f"building {image}")
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "reset_test", "-o", str(image), str(RESET_TEST),
                            str(controller)], capture_output=True, text=True)
    if built.returncode or not image.exists():
        raise RuntimeError("the reset test did not build: " + (built.stderr or built.stdout).strip()[-600:])
    log(f"running {image}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    if ran.returncode:
        raise RuntimeError(f"the reset test stopped with code {ran.returncode}: " + (ran.stderr or ran.stdout).strip()[-600:])
    unknown, levels = reset_figures(ran.stdout)
    return unknown, levels, ran.stdout
