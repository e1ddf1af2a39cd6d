"""Tune transient: the controller under d_cosim drives the column to program one cell."""

import math
import subprocess

from . import column, ngspice, pulses, slope, sweeps, trim

STATUS = [f"cycle{k}" for k in range(7, -1, -1)] + ["fail", "done", "strobe", "precharge", "pulse", "mode1", "mode0", "col"] + [
    f"row{k}" for k in range(7, -1, -1)]
PIN_OF = {"strobe": "STROBE", "precharge": "PRECHARGE", "pulse": "PULSE", "mode1": "MODE1", "mode0": "MODE0", "col": "COL"} | {
    f"row{k}": f"ROW{k}" for k in range(8)}

# Controller timing: half period in 1 us ticks, the rest in 2 us clock cycles
CLOCK_HALF_PERIOD = 1
UNIT_CYCLES = 1
PRECHARGE_CYCLES = 1
SETTLE_CYCLES = 9
SETUP_CYCLES = 1
STROBE_CYCLES = 1
CLOCK_PERIOD = 2 * CLOCK_HALF_PERIOD * 1e-6
UNIT_TIME = UNIT_CYCLES * CLOCK_PERIOD
START = 30e-6

# Unit pulse above 100 nA. A unit's program step falls as the read current rises, to 0.07% to 0.19% at
# 1 uA, so a one-clock unit there needs more than 100 cycles from erased. Five clocks bring the approach
# within the limit and leave the smallest step, which sets the final error, below 1%.
LONG_UNIT_CYCLES = 5
LONG_UNIT_ABOVE = 100e-9


def unit_cycles_for(target):
    """Unit pulse width in clocks for a tune to target amperes."""
    if not (isinstance(target, (int, float)) and math.isfinite(target) and target > 0):
        raise ValueError(f"no unit pulse for a target of {target!r} A")
    return LONG_UNIT_CYCLES if target > LONG_UNIT_ABOVE else UNIT_CYCLES


# Truncation error tolerance. ngspice drops trtol from 7 to 1 whenever a circuit holds XSPICE devices, so
# it is set here. At 50, as in the linearity staircase, two cycles at tt took 40% fewer time points than
# at 7, the neighbours' charge moved by less than 0.2 uV and the tuned cell's charge over two pulses by 3.5%.
TRUNCATION_TOLERANCE = 50

# Step limit, one tick of the controller. The Icarus shim of d_cosim cannot go back in time, so a step
# that truncation error rejects after the controller has run past a clock edge must not reach back by more
# than one tick. With 1 us steps and a 100 ns tick, ten such time reversals were logged in 360 us at tt.
STEP_LIMIT = 1e-6

# 5 V lines of the array, and how far outside the rails they may go
LINES = [f"cg{k}" for k in range(8)] + [f"ind{k}" for k in range(8)] + ["blp", "bln", "tunp", "tunn", "tuni", "vs"]
LINE_MARGIN = 0.3


def erased_start(corner, points, targets, cell, label, rounds=4, log=print):
    """Trim every cell, with the tuned cell erased to its target even below the slope map.

    At ff_hot the map's lowest read current lies above the erased target, so the cell is first trimmed to
    just inside the map and then moved down along the subthreshold exponential, one operating point a round.
    """
    erased = targets[cell]
    floor = points[0][0] * 1.2
    if erased >= floor:
        return trim.trim(corner, points, targets, label, loose=[cell], log=log)
    charges, reads = trim.trim(corner, points, targets | {cell: floor}, label, loose=[cell], log=log)
    gain = slope.log_slope(points, floor)
    for attempt in range(rounds):
        if reads[cell] <= 0:
            raise ngspice.SimulationError(f"cell {cell} reads {reads[cell]:.3g} A, so no erase trim can follow")
        charges[cell] += math.log(erased / reads[cell]) / gain
        reads = trim.read_cells(corner, charges, f"{label}_erased{attempt}")
        log(f"  erased trim round {attempt}: cell reads {reads[cell] * 1e9:.3f} nA against {erased * 1e9:.3f} nA")
        if abs(reads[cell] / erased - 1) <= 0.4:
            return charges, reads
    raise ngspice.SimulationError(f"the erased cell reads {reads[cell]:.3g} A after {rounds} rounds")


def build_controller(corner, root):
    """Compile the controller image for d_cosim into the bench's folder."""
    image = corner.folder / "controller.vvp"
    command = ["iverilog", "-g2012", "-s", "tune_controller_cosim", "-o", str(image),
               f"-Ptune_controller_cosim.HALF_PERIOD={CLOCK_HALF_PERIOD}",
               f"-Ptune_controller_cosim.UNIT_CYCLES={UNIT_CYCLES}",
               f"-Ptune_controller_cosim.PRECHARGE_CYCLES={PRECHARGE_CYCLES}",
               f"-Ptune_controller_cosim.SETTLE_CYCLES={SETTLE_CYCLES}",
               f"-Ptune_controller_cosim.SETUP_CYCLES={SETUP_CYCLES}",
               f"-Ptune_controller_cosim.STROBE_CYCLES={STROBE_CYCLES}",
               str(root / "rtl/tune_controller.sv"), str(root / "rtl/tune_controller_cosim.sv")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode or not image.exists():
        raise ngspice.SimulationError("iverilog failed: " + (done.stderr or done.stdout).strip()[:300])
    return image.name


def body(corner, charges, image, cell, stop, target):
    """The column under the controller, with every floating-gate charge measured before and after."""
    name, row = cell
    digital = {PIN_OF[bit]: f"{bit}_a" for bit in PIN_OF}
    lines = [column.harness(charges, digital=digital, target=target, norton=True)]
    lines += [
        f"VRESET RESET_SOURCE 0 PWL(0 0 {START - 10e-6:.9g} 0 {START - 10e-6 + 20e-9:.9g} {{vdd}})",
        f"VSTART START_SOURCE 0 PWL(0 0 {START:.9g} 0 {START + 20e-9:.9g} {{vdd}} {START + 3e-6:.9g} {{vdd}} {START + 3.02e-6:.9g} 0)",
        "ABRIDGEIN [RESET_SOURCE START_SOURCE COMP] [rst_n start comp_d] bridge_in",
        ".model bridge_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}",
    ]
    address = [(row >> 2) & 1, (row >> 1) & 1, row & 1]
    ties = {"column_d": int(name == "n"), "address2": address[0], "address1": address[1], "address0": address[2]}
    for node, level in ties.items():
        lines.append(f"ATIE_{node} {node} {'tie_high' if level else 'tie_low'}")
    lines += [".model tie_low d_pulldown", ".model tie_high d_pullup"]
    lines.append("ACONTROL [column_d address2 address1 address0 comp_d start rst_n] [" + " ".join(f"{bit}_d" for bit in STATUS) + "] controller")
    lines.append(f'.model controller d_cosim simulation="ivlng" sim_args=["./{image}"]')
    lines.append("ABRIDGEOUT [" + " ".join(f"{bit}_d" for bit in STATUS) + "] [" + " ".join(f"{bit}_a" for bit in STATUS) + "] bridge_out")
    lines.append(".model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n")
    # reltol 1e-5 moved a cell by 0.005% over ten 5 V gate pulses in the anchor bench, small against the
    # 0.5% disturb limit
    lines += [".options reltol=1e-5", column.SOLVER]
    lines += saved_nodes(column.CELLS)
    # Pause at DONE or FAIL, then run on only until the last measure, not to the stop time
    lines += [".control", f"set xtrtol={TRUNCATION_TOLERANCE}", "stop when v(done_a) gt 0.9", "stop when v(fail_a) gt 0.9",
              f"tran {SEQUENCE_STEP:.9g} {stop:.9g} 0 {STEP_LIMIT:.9g}"]
    lines += stop_state()
    lines.append("if finished gt 0.5")
    lines.append("meas tran done_at when v(done_a)=0.9 rise=1")
    lines.append("let t_end = done_at + 20e-6")
    lines.append("let t_count = done_at + 5e-6")
    lines += ["let t_last = t_end + 1e-6", "delete all", "stop when time gt t_last", "resume"]
    lines.append(f"let t_start = {START - 12e-6:.9g}")
    lines += control_measures(column.CELLS)
    lines.append("end")
    lines += [f"linearize {' '.join(f'v({net})' for net in SEQUENCE_NETS)}",
              f"wrdata {SEQUENCE_FILE} {' '.join(f'v({net})' for net in SEQUENCE_NETS)}"]
    lines.append(".endc")
    return "\n".join(lines)


# Controller outputs and COMP on a grid of an eighth of the unit time, for the sequence report
SEQUENCE_STEP = UNIT_TIME / 8
SEQUENCE_NETS = ["pulse_a", "mode1_a", "mode0_a", "strobe_a", "comp"]
SEQUENCE_FILE = "sequence.txt"


def read_sequence(path):
    """Time and the SEQUENCE_NETS columns of the run's wrdata file."""
    if not path.exists():
        raise ngspice.SimulationError(f"the run wrote no {path.name}")
    values = sweeps.read_columns(path, len(SEQUENCE_NETS))
    time = [float(line.split()[0]) for line in path.read_text().splitlines() if line.strip()]
    return [time] + values


def sequence(columns, unit_time, vdd):
    """Pulses of a tune run as (polarity, code, COMP after the next strobe, COMP held), from the grid columns.

    columns holds time and then one list per net of SEQUENCE_NETS. A pulse's code is its width over the
    unit time, less one. COMP is read on the second grid point of the verify's STROBE window, after the
    latch has resolved, and it is held when it keeps that value until STROBE falls.
    """
    time, pulse, mode1, mode0, strobe, comp = columns
    high = lambda value: value > vdd / 2
    if not time or any(len(values) != len(time) for values in columns[1:]):
        raise ValueError("the sequence needs equal columns of time, PULSE, MODE1, MODE0, STROBE and COMP")
    step = time[1] - time[0] if len(time) > 1 else 0.0
    found, start = [], None
    for k in range(len(time)):
        if high(pulse[k]) and start is None:
            start = k
        elif not high(pulse[k]) and start is not None:
            modes = {(high(mode1[j]), high(mode0[j])) for j in range(start, k)}
            if modes not in ({(True, False)}, {(True, True)}):
                raise ValueError(f"pulse at {time[start] * 1e6:.1f} us is neither program nor erase")
            polarity = "program" if modes == {(True, False)} else "erase"
            code = round((k - start) * step / unit_time) - 1
            if code < 0:
                raise ValueError(f"pulse at {time[start] * 1e6:.1f} us is shorter than one unit")
            strobed = [j for j in range(k, len(time)) if high(strobe[j])]
            if not strobed:
                raise ValueError(f"no strobe follows the pulse at {time[start] * 1e6:.1f} us")
            last = strobed[0]
            while last + 1 < len(time) and high(strobe[last + 1]):
                last += 1
            window = [high(comp[j]) for j in range(strobed[0] + 1, last + 1)]
            if len(window) < 2:
                raise ValueError(f"the strobe after the pulse at {time[start] * 1e6:.1f} us is shorter than two grid steps")
            found.append((polarity, code, window[0], len(set(window)) == 1))
            start = None
    return found


def stop_state():
    """Whether the first stop was DONE, FAIL or the stop time, and the controller's count there."""
    lines = ["let last = length(time) - 1", "let finished = v(done_a)[last] gt 0.9", "let failed = v(fail_a)[last] gt 0.9"]
    lines.append("let count_at_stop = " + " + ".join(f"{2 ** k} * (v(cycle{k}_a)[last] gt 0.9)" for k in range(8)))
    lines.append("let stop_time = time[last]")
    lines.append("print finished failed count_at_stop stop_time")
    return lines


def outcome(found):
    """Raise unless the controller reached DONE; FAIL or a run to the stop time gives no figure."""
    finished = ngspice.single(found, "finished")
    if finished > 0.5:
        return
    count = int(round(ngspice.single(found, "count_at_stop")))
    at = ngspice.single(found, "stop_time") * 1e6
    if ngspice.single(found, "failed") > 0.5:
        raise ngspice.SimulationError(f"the controller stopped with FAIL after {count} cycles, at {at:.1f} us")
    raise ngspice.SimulationError(f"the controller reached neither DONE nor FAIL by {at:.1f} us, after {count} cycles")


def saved_nodes(cells):
    """Only the nets that the measures read, so that a long transient stays small."""
    nets = {net.lower() for cell in cells for net in pulses.terminals(cell)}
    lines = [".save " + " ".join(f"v(xcol.{net})" for net in sorted(nets))]
    lines.append(".save " + " ".join(f"v({bit}_a)" for bit in STATUS))
    lines.append(".save " + " ".join(f"v({pin})" for pin in column.PINS))
    lines.append(".save " + " ".join(f"v(xcol.{net})" for net in ("blcp", "blcn", "sense_in", "mirror_in")) + " v(COMP)")
    lines.append(".save " + " ".join(f"v(xcol.{net})" for net in LINES if net not in nets))
    return lines


def control_measures(cells):
    """Control-mode measures: charge changes from before the start to 20 us after DONE, voltages, count."""
    lines = []
    ratios = [1.0, -pulses.RATIOS["kcg"], -pulses.RATIOS["ktun"], -pulses.RATIOS["ks"], -pulses.RATIOS["kd"]]
    for cell in cells:
        label = f"{cell[0]}{cell[1]}"
        nets = [f"xcol.{net.lower()}" for net in pulses.terminals(cell)]
        for when, time in (("a", "t_start"), ("b", "t_end")):
            for k, net in enumerate(nets):
                lines.append(f"meas tran v{k}_{label}_{when} find v({net}) at=$&{time}")
        terms = " + ".join(f"({w}) * (v{k}_{label}_b - v{k}_{label}_a)" for k, w in enumerate(ratios))
        lines += [f"let dq_{label} = {terms}", f"print dq_{label}"]
    for k in range(8):
        lines += [f"meas tran count{k} find v(cycle{k}_a) at=$&t_count"]
    lines.append("let cycles = " + " + ".join(f"{2 ** k} * (count{k} gt 0.9)" for k in range(8)))
    lines.append("print cycles")
    for pin in column.PINS:
        lines.append(f"meas tran high_{pin.lower()} max v({pin}) from={START:.9g} to=$&done_at")
        lines.append(f"meas tran low_{pin.lower()} min v({pin}) from={START:.9g} to=$&done_at")
    for net in ("blcp", "blcn", "sense_in", "mirror_in"):
        lines.append(f"meas tran high_{net} max v(xcol.{net}) from={START:.9g} to=$&done_at")
    for net in LINES:
        lines.append(f"meas tran line_high_{net} max v(xcol.{net}) from={START:.9g} to=$&t_end")
        lines.append(f"meas tran line_low_{net} min v(xcol.{net}) from={START:.9g} to=$&t_end")
    return lines


def line_excursion(highs, lows, vprog, vss=0.0, margin=LINE_MARGIN):
    """Largest excursion of any line beyond VSS - margin or VPROG + margin, volts; 0 when all stay inside."""
    if not highs or not lows or set(highs) != set(lows):
        raise ValueError("every line needs both its highest and its lowest voltage")
    worst = 0.0
    for net in highs:
        high, low = highs[net], lows[net]
        if not (math.isfinite(high) and math.isfinite(low)) or low > high:
            raise ValueError(f"line {net} has no valid range ({low}, {high})")
        worst = max(worst, high - (vprog + margin), (vss - margin) - low)
    return worst
