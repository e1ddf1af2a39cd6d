"""Input sweeps, small-signal and supply runs of the trimmed column."""

import math

from . import column, ngspice
from .measures import sample_at
from .weights import INPUT_BIAS

STEP_UA = 0.02
SPAN_UA = 0.4


def sweep_harness(charges, ideal_sources=False):
    """Read mode, each input's two sink controls tied to a sweep source VXi (1 V per uA of x)."""
    controls = {}
    lines = []
    for index in range(1, 5):
        controls[f"INP{index}"] = f"CTRL_INP{index}"
        controls[f"INN{index}"] = f"CTRL_INN{index}"
        lines.append(f"VX{index} X{index} 0 0")
        lines.append(f"BCP{index} CTRL_INP{index} 0 V={INPUT_BIAS * 1e6} + V(X{index}) / 2")
        lines.append(f"BCN{index} CTRL_INN{index} 0 V={INPUT_BIAS * 1e6} - V(X{index}) / 2")
    return column.harness(charges, column.mode_logic("read"), controls, ideal_sources=ideal_sources) + "\n" + "\n".join(lines)


def read_columns(path, count):
    """Columns of a wrdata file, which repeats the scale before every vector."""
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            numbers = [float(word) for word in words]
        except ValueError as error:
            raise ngspice.SimulationError(f"{path.name}: unreadable line {line[:60]!r}") from error
        if len(numbers) != 2 * count:
            raise ngspice.SimulationError(f"{path.name}: expected {2 * count} columns, found {len(numbers)}")
        rows.append(numbers[1::2])
    if not rows:
        raise ngspice.SimulationError(f"{path.name} is empty")
    return [list(column_values) for column_values in zip(*rows)]


# Staircase of the transfer sweeps
FIRST_SETTLE = 12e-6
LEVEL_TIME = 4e-6
LEVEL_EDGE = 200e-9


def staircase():
    """PWL text of each sweep source and the instant at which each level ends, input by input.

    Each input in turn steps from -SPAN to +SPAN in STEP while the others rest at zero, so one transient
    carries every sweep and only its first point needs an operating point.
    """
    levels = round(2 * SPAN_UA / STEP_UA) + 1
    points = {index: [(0.0, 0.0)] for index in range(1, 5)}
    instants = {}
    time = 1e-6
    for index in range(1, 5):
        instants[index] = []
        for k in range(levels):
            value = -SPAN_UA + k * STEP_UA
            points[index] += [(time, points[index][-1][1]), (time + LEVEL_EDGE, value)]
            time += LEVEL_EDGE + (FIRST_SETTLE if k == 0 else LEVEL_TIME)
            instants[index].append(time)
        points[index] += [(time, SPAN_UA), (time + LEVEL_EDGE, 0.0)]
        time += LEVEL_EDGE
    texts = {index: " ".join(f"{t:.9g} {v:.6g}" for t, v in pairs) for index, pairs in points.items()}
    return texts, instants, time + 1e-6


def staircase_body(charges, label):
    """Read mode with every input's staircase in one transient, which keeps floating-gate charge."""
    texts, _, stop = staircase()
    harness = sweep_harness(charges)
    for index, text in texts.items():
        harness = harness.replace(f"VX{index} X{index} 0 0", f"VX{index} X{index} 0 PWL({text})")
    lines = [harness, column.SOLVER, ".control", "option reltol=1e-6 trtol=50", f"tran 20n {stop:.9g} 0 {LEVEL_TIME / 5:.9g}"]
    vectors = " ".join(f"i(VM_INP{index}) i(VM_INN{index})" for index in range(1, 5))
    lines.append(f"wrdata {label}_staircase.txt time {vectors} i(VIOUT)")
    lines += ["let comp_low = vecmin(v(COMP))", "let comp_high = vecmax(v(COMP))", "print comp_low comp_high"]
    lines.append("echo staircase_done = 1")
    lines.append(".endc")
    return "\n".join(lines)


def transfer_staircases(corner, charges, label):
    """For each input, (x measured, IOUT) at the end of every level of the staircase."""
    found = ngspice.run(corner, label, ngspice.deck(corner, f"transfer staircase {label}", staircase_body(charges, label), column.INCLUDES))
    ngspice.single(found, "staircase_done")
    column.check_comp(found, corner.vdd, label)
    _, instants, _ = staircase()
    columns = read_columns(corner.folder / f"{label}_staircase.txt", 10)
    times, output = columns[0], columns[9]
    results = []
    for index in range(1, 5):
        plus = sample_at(times, columns[2 * index - 1], instants[index], 1e-9)
        minus = sample_at(times, columns[2 * index], instants[index], 1e-9)
        results.append(([p - m for p, m in zip(plus, minus)], sample_at(times, output, instants[index], 1e-9)))
    return results


def ac_body(charges, label):
    lines = [sweep_harness(charges), column.SOLVER, ".control", "op"] + column.comp_lines("read")
    for index in range(1, 5):
        for other in range(1, 5):
            lines.append(f"alter VX{other} ac={1 if other == index else 0}")
        lines.append("ac dec 20 1k 100meg")
        lines.append(f"let gain = mag(i(VIOUT)) / mag(i(VM_INP{index}) - i(VM_INN{index}))")
        lines.append(f"wrdata {label}_input{index}.txt gain")
    lines.append("echo ac_done = 1")
    lines.append(".endc")
    return "\n".join(lines)


def transfer_functions(corner, charges, label):
    """For each input, (frequencies, |IOUT / x|)."""
    found = ngspice.run(corner, label, ngspice.deck(corner, f"small signal {label}", ac_body(charges, label), column.INCLUDES))
    ngspice.single(found, "ac_done")
    column.check_comp(found, corner.vdd, label)
    results = []
    for index in range(1, 5):
        path = corner.folder / f"{label}_input{index}.txt"
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
        try:
            frequencies = [float(row[0]) for row in rows]
            gains = [float(row[1]) for row in rows]
        except (ValueError, IndexError) as error:
            raise ngspice.SimulationError(f"{path.name}: unreadable") from error
        results.append((frequencies, gains))
    return results


def noise_body(charges, label, ideal_sources):
    """Output noise current of the read column, and IOUT at all inputs +400 nA and -400 nA.

    The deck sets no KLU, which breaks .noise. The noise plots are taken by position after the
    analysis, because their numbers shift with the analyses run before it.
    """
    lines = [sweep_harness(charges, ideal_sources), "HOUT NOUT 0 VIOUT 1", ".control"]
    for sign, name in ((1, "high"), (-1, "low")):
        for index in range(1, 5):
            lines.append(f"alter VX{index} dc={sign * SPAN_UA}")
        lines.append("op")
        lines.append(f"let iout_{name} = i(VIOUT)")
        lines.append(f"print iout_{name}")
        lines += column.comp_lines(name)
    for index in range(1, 5):
        lines.append(f"alter VX{index} dc=0")
    lines.append("alter VX1 ac=1")
    lines.append("noise v(NOUT) VX1 dec 20 10 100k 1")
    lines.append("echo noise_total_plot: $curplotname")
    lines.append("print onoise_total")
    lines.append(f"print all > {label}_contributions.txt")
    lines.append("setplot previous")
    lines.append("echo noise_spectrum_plot: $curplotname")
    lines.append(f"wrdata {label}_density.txt onoise_spectrum")
    lines.append(".endc")
    return "\n".join(lines)


NOISE_PLOTS = {"noise_total_plot": "Integrated Noise", "noise_spectrum_plot": "Noise Spectral Density Curves"}


def check_noise_plots(log):
    """Fail unless the log shows that the totals and the spectrum came from the noise analysis."""
    for key, title in NOISE_PLOTS.items():
        found = [line.split(":", 1)[1].strip() for line in log.splitlines() if line.startswith(key + ":")]
        if found != [title]:
            raise ngspice.SimulationError(f"{key} is {found or 'missing'}, expected {title!r}")


def noise_contributions(text):
    """{device: output noise rms} from a 'print all' of the integrated noise plot.

    Only whole-device totals are kept (onoise_total.<device> for a MOS, onoise_total_<device> for a
    resistor), not their sources. A nan is kept as read: ngspice takes the square root of a device's
    integrated power, so nan marks a device whose model gives negative noise.
    """
    totals = {}
    for line in text.splitlines():
        words = line.split("=")
        name = words[0].strip()
        if len(words) != 2 or not name.startswith(("onoise_total_", "onoise_total.")):
            continue
        try:
            totals[name[len("onoise_total_"):]] = float(words[1].split()[0])
        except (ValueError, IndexError) as error:
            raise ngspice.SimulationError(f"unreadable noise contribution {line.strip()[:80]!r}") from error
    if not totals:
        raise ngspice.SimulationError("no noise contribution was printed")
    return {name: value for name, value in totals.items()
            if not any(name.startswith((other + "_", other + ".")) for other in totals if other != name)}


def noise_balance(total, contributions):
    """(root sum of squares of the finite contributions, net power of the nan ones, bounded total).

    The net power of the nan devices is what the total holds beyond the finite ones (negative when they
    pull it down). The bounded total counts its magnitude as noise, so it never reads below the devices
    that behave.
    """
    finite = math.sqrt(sum(value * value for value in contributions.values() if math.isfinite(value)))
    if not math.isfinite(total) or total <= 0:
        raise ngspice.SimulationError(f"the integrated output noise is {total:.4g} A")
    net = total * total - finite * finite
    return finite, net, math.sqrt(finite * finite + abs(net))


def noise(corner, charges, label, ideal_sources=True):
    """(peak full-scale output, integrated output noise rms, frequencies, density, contributions) of the read column."""
    body = noise_body(charges, label, ideal_sources)
    found = ngspice.run(corner, label, ngspice.deck(corner, f"noise {label}", body, column.INCLUDES))
    check_noise_plots((corner.folder / f"{label}.log").read_text())
    column.check_comp(found, corner.vdd, label)
    high, low = ngspice.single(found, "iout_high"), ngspice.single(found, "iout_low")
    total = ngspice.single(found, "onoise_total")
    contributions = noise_contributions((corner.folder / f"{label}_contributions.txt").read_text())
    path = corner.folder / f"{label}_density.txt"
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    try:
        frequencies = [float(row[0]) for row in rows]
        density = [float(row[1]) for row in rows]
    except (ValueError, IndexError) as error:
        raise ngspice.SimulationError(f"{path.name}: unreadable") from error
    return (high - low) / 2, total, frequencies, density, contributions



SUPPLIES = ["VDD", "VPROG"] + [f"V{name}" for name in column.LEVELS]


def power_body(charges, vdd, vprog):
    """Average current of every supply of the column over a read-mode transient."""
    lines = [column.harness(charges, column.mode_logic("read")), column.SOLVER, ".tran 20n 20u", ".control", "run"]
    for source in SUPPLIES:
        lines.append(f"meas tran avg_{source.lower()} avg i({source}) from=10u to=20u")
    lines += ["meas tran comp_low min v(COMP) from=0 to=20u", "meas tran comp_high max v(COMP) from=0 to=20u"]
    lines.append(".endc")
    return "\n".join(lines)


def read_power(corner, charges, label):
    """{supply: watts delivered}, from the average currents."""
    found = ngspice.run(corner, label, ngspice.deck(corner, f"read power {label}", power_body(charges, corner.vdd, corner.vprog), column.INCLUDES))
    column.check_comp(found, corner.vdd, label)
    volts = {"VDD": corner.vdd, "VPROG": corner.vprog} | {f"V{name}": value for name, value in column.LEVELS.items()}
    return {source: -volts[source] * ngspice.single(found, f"avg_{source.lower()}") for source in SUPPLIES}


def startup_body(charges, start, stop, values):
    """Inputs and IBIAS stepped from zero with 10 ns edges at start; IOUT recorded."""
    controls = {pin: f"CTRL_{pin}" for pin in column.PINS}
    text = column.harness(charges, column.mode_logic("read"), controls)
    text = text.replace("VC_IBIAS CTRL_IBIAS 0 1.0", f"VC_IBIAS CTRL_IBIAS 0 PWL(0 0 {start} 0 {start + 10e-9} 1.0)")
    lines = [text]
    for pin, value in values.items():
        lines.append(f"VC_{pin} CTRL_{pin} 0 PWL(0 0 {start} 0 {start + 10e-9} {value * 1e6:.9g})")
    # Gear integration, because trapezoidal integration left IOUT, the current of the bench's output source,
    # alternating by 1.7% from one time point to the next at ss_cold
    lines += [column.SOLVER, ".options method=gear", f".tran 10n {stop}", ".control", "run", "wrdata startup.txt i(VIOUT)",
              "echo startup_done = 1", ".endc"]
    return "\n".join(lines)


def startup(corner, charges, start, stop, values, label):
    """(times, IOUT) of a step from zero."""
    found = ngspice.run(corner, label, ngspice.deck(corner, f"start-up {label}", startup_body(charges, start, stop, values), column.INCLUDES))
    ngspice.single(found, "startup_done")
    rows = [line.split() for line in (corner.folder / "startup.txt").read_text().splitlines() if line.strip()]
    try:
        return [float(row[0]) for row in rows], [float(row[1]) for row in rows]
    except (ValueError, IndexError) as error:
        raise ngspice.SimulationError("startup.txt: unreadable") from error
