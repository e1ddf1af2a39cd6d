"""Model parameters from block simulations"""

import math

from . import column, decisions, fit, ngspice, pulses, slope, sweeps, weights
from .measures import bandwidth_3db
from .model import ColumnModel, Comparator, NoiseLaw, ReadLaw, StepLaw, device_constants
from .tune import STEP_LIMIT, TRUNCATION_TOLERANCE, UNIT_TIME

# Cells of the step transient and their read currents, one low and one high in the tuning range
STEP_CELLS = {("p", 2): 10e-9, ("n", 5): 1e-6}
STEP_CODES = (0, 3)
STEP_SETTLE = 4e-6
REFERENCE_READ = 100e-9
OTHER_READ = 100e-9

# Worst misfit that the step law may leave on the measured steps, percent
STEP_FIT_LIMIT = 10.0
READ_FIT_LIMIT = 10.0


def column_charges(law, reads):
    """Stored charge of every cell for the column's netlist, from read currents through the read law."""
    return {cell: column.INPUT_CHARGE + law.charge(reads[cell]) for cell in column.CELLS}


def read_law(corner, log=print):
    """Read law fitted to the slope map of this corner."""
    points = slope.measure(corner)
    law, error = ReadLaw.fit(points)
    log(f"read law: cell {law.specific_current * 1e6:.3f} uA, input device {law.input_specific_current * 1e6:.3f} uA, "
        f"scale {law.scale * 1e3:.2f} mV, offset {law.offset * 1e3:+.2f} mV, worst error {error:.2f}%", flush=True)
    if error > READ_FIT_LIMIT:
        raise ngspice.SimulationError(f"the read law misses the slope map by {error:.1f}%")
    return law, points, error


def step_sequence(vdd):
    """Pulses of each polarity at two codes on each step cell, every mark in the verify state."""
    sequence = pulses.Sequence(vdd, {})
    sequence.wait(10e-6)
    marks = []
    for cell in STEP_CELLS:
        pulses.verify(sequence, cell[1], cell[0], settle=STEP_SETTLE)
        start = sequence.time - 1e-6
        for polarity in ("program", "erase"):
            for code in STEP_CODES:
                pulses.pulse(sequence, polarity, (code + 1) * UNIT_TIME, cell[1], cell[0], settle=STEP_SETTLE)
                marks.append((cell, polarity, code, start, sequence.time - 1e-6))
                start = sequence.time - 1e-6
    return sequence, marks


def measured_steps(corner, law, fitted, log=print):
    """[(cell, polarity, code, charge before, change)] from one transient of the whole column."""
    reads = {cell: OTHER_READ for cell in column.CELLS} | STEP_CELLS
    charges = column_charges(law, reads)
    sequence, marks = step_sequence(corner.vdd)
    # The tune bench's tolerances, so the model takes the steps that the tune transient takes
    body = [column.harness(charges, waveforms=sequence.waveforms(), norton=True), ".options reltol=1e-5",
            f".options trtol={TRUNCATION_TOLERANCE}", column.SOLVER, f".tran {STEP_LIMIT:.9g} {sequence.time:.9g} 0 {STEP_LIMIT:.9g}"]
    for number, (cell, _, _, start, end) in enumerate(marks):
        body += pulses.charge_measures([cell], start, end, f"m{number}")
    text = fit.with_fit(corner, ngspice.deck(corner, "model steps", "\n".join(body), column.INCLUDES), fitted)
    found = ngspice.run(corner, "model_steps", text)
    steps = []
    position = {cell: law.charge(read) for cell, read in STEP_CELLS.items()}
    for number, (cell, polarity, code, _, _) in enumerate(marks):
        change = pulses.charge_changes(found, [cell], f"m{number}")[cell]
        steps.append((cell, polarity, code, position[cell], change))
        position[cell] += change
        log(f"  {cell[0]}{cell[1]} {polarity} code {code}: {change * 1e6:+.2f} uV of charge", flush=True)
    return steps


def fit_steps(steps, law, channel, constants, temp, unit, drain):
    """Step law whose capacitance, bias points and edge times fit the measured steps.

    Returns the law and its worst misfit in percent. A measured step of the wrong sign fails.
    """
    import numpy as np
    from scipy.optimize import least_squares

    for cell, polarity, code, _, change in steps:
        if (polarity == "program") != (change < 0):
            raise ngspice.SimulationError(f"the {polarity} pulse of code {code} on {cell[0]}{cell[1]} moved the charge "
                                          f"{change * 1e6:+.2f} uV, the wrong way")
    reference = law.charge(REFERENCE_READ)

    def build(p):
        return StepLaw(math.exp(p[0]), reference, p[1], drain, p[2] * unit, p[3], p[4] * unit, channel, constants, temp)

    def residual(p):
        step_law = build(p)
        return np.array([math.log(max(abs(step_law.change(before, polarity, (code + 1) * unit)), 1e-30) / abs(change))
                         for _, polarity, code, before, change in steps])

    start = [math.log(150e-15), 2.0, 0.0, 3.5, 0.0]
    bounds = ([math.log(1e-15), 0.5, -0.9, 2.0, -0.9], [math.log(5e-12), 4.0, 0.9, 5.5, 0.9])
    solution = least_squares(residual, start, bounds=bounds)
    return build(solution.x), float(np.max(np.abs(np.expm1(residual(solution.x)))) * 100)


def step_law(corner, law, log=print):
    """Channel fit, one step transient and the step law fitted to it."""
    channel, fit_error = fit.measure(corner)
    log(f"channel fit: {fit.parameter_lines(channel)}, worst error {fit_error:.2f}%", flush=True)
    if fit_error > fit.LIMIT_PCT:
        raise ngspice.SimulationError(f"the channel fit is {fit_error:.1f}% off")
    fitted = corner.folder / "fitted.spice"
    fitted.write_text(fit.parameter_lines(channel) + "\n")
    steps = measured_steps(corner, law, fitted, log)
    constants = device_constants(corner.root / "circuits/fgcell.spice")
    drain = column.LEVELS["VSP"] - column.LEVELS["VDP_SEL"]
    found, error = fit_steps(steps, law, tuple(channel), constants, corner.temp, UNIT_TIME, drain)
    log(f"step law: capacitance {found.capacitance * 1e15:.1f} fF, program gate {found.program_gate:.3f} V, "
        f"erase oxide {found.erase_oxide:.3f} V, edges {found.program_edge * 1e9:+.0f} ns and {found.erase_edge * 1e9:+.0f} ns, "
        f"worst misfit {error:.2f}%", flush=True)
    if error > STEP_FIT_LIMIT:
        raise ngspice.SimulationError(f"the step law misses the measured steps by {error:.1f}%")
    return found, steps, error


def comparator(corner, log=print):
    """Comparator offset mean and sigma by ITGT from mismatch samples of the comparator, held inside the
    bounds that the whole column's decisions in verify windows put on its threshold."""
    from . import comparator as samples

    found = {}
    for target, values in sorted(samples.offsets(corner, log=log).items()):
        found[target] = samples.spread(values)
        log(f"comparator offset at {target * 1e9:g} nA: mean {found[target][0] * 1e12:+.1f} pA, "
            f"sigma {found[target][1] * 1e12:.1f} pA", flush=True)
    windows = decisions.measure(corner, "model_decisions", log=log)
    limits = decisions.bounds(windows, corner.vdd)
    for target, (low, high) in sorted(limits.items()):
        log(f"column decisions at {target * 1e9:g} nA put the threshold between {low * 100:+.2f}% and {high * 100:+.2f}%",
            flush=True)
    return Comparator(found, limits)


def noise_and_pole(corner, law, log=print):
    """White and flicker output noise, and the slowest pole, at weight set S1."""
    import numpy as np

    charges = column_charges(law, weights.targets("S1"))
    _, total, frequencies, density, _ = sweeps.noise(corner, charges, "model_noise")
    power = np.array(density) ** 2
    frequencies = np.array(frequencies)
    design = np.column_stack([np.ones_like(frequencies), 1 / frequencies])
    white, flicker = np.linalg.lstsq(design / power[:, None], np.ones_like(power), rcond=None)[0]
    if white <= 0 or flicker < 0:
        raise ngspice.SimulationError(f"the output noise does not fit white plus flicker ({white:.3g}, {flicker:.3g})")
    noise = NoiseLaw(float(white), float(flicker))
    log(f"output noise: white {math.sqrt(white) * 1e12:.3f} pA/rtHz, corner {flicker / white:.0f} Hz, "
        f"{noise.integrated() * 1e9:.3f} nA rms against {total * 1e9:.3f} nA from .noise", flush=True)
    pole = min(bandwidth_3db(f, g) for f, g in sweeps.transfer_functions(corner, charges, "model_ac"))
    log(f"slowest input bandwidth {pole / 1e3:.0f} kHz", flush=True)
    return noise, pole


def build(corner, log=print):
    """The column model at this corner, every parameter from a block simulation made here."""
    law, points, _ = read_law(corner, log)
    steps, _, _ = step_law(corner, law, log)
    offsets = comparator(corner, log)
    noise, pole = noise_and_pole(corner, law, log)
    return ColumnModel(law, steps, offsets, noise, pole, unit_width=UNIT_TIME), points
