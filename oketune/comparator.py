"""Comparator offset samples for the column model."""

import math
import os
import queue
import re
import resource
import subprocess
import threading
from pathlib import Path

from . import ngspice

# Settle before the strobe, by ITGT, as the controller's table and the comparator bench have them
SETTLES = {3e-9: 600e-6, 10e-9: 180e-6, 100e-9: 18e-6, 1e-6: 10e-6}

# Verify starts, strobe width and the read of COMP after the strobe, seconds
TON = 3e-6
STROBE_WIDTH = 200e-9
READ_DELAY = 150e-9
# A late strobe means the strobe source was not changed
STROBE_SLACK = 10e-9

# The offset lies within 1% of ITGT plus 0.2 nA. The search starts on a quarter of that bracket, which
# holds every offset measured at the five corners, and doubles it past an end that the flip lies beyond.
SPREAD = (0.01, 0.2e-9)
START = 0.25
# Width of the final bracket, 1e-4 of ITGT plus 2 pA, which six runs reach from the starting bracket.
# The cell and sink currents that a run measures scatter by about 5e-5 of ITGT from run to run.
RESOLUTION = (1e-4, 2e-12)
# Cell current 0.7 to 1.5 times its target, about the search range of the comparator bench
REACH = (-0.3, 0.5)
# Step limit of a transient, a hundredth of the settle as in the comparator bench
STEPS = 100
# Most transients for one offset
RUNS = 40

# Seconds that one ngspice command may take before the session counts as hung
PATIENCE = 1800

CELLS = ("preamp", "strongarm")
INVERTER = "sky130_fd_sc_hd__inv_1"
KIT_CELLS = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# The circuit of the comparator bench. EN is high from the operating point, which is the pulse state
# that each verify starts from: no cell current at the summing node and the source follower carrying
# all of ITGT. The comparator bench raises EN 2 us before the verify instead. At tt the preamplifier's
# nodes at the strobe agree between the two to seven digits, and this start takes 40% fewer time steps.
# The cell's reference is a plain DC source, since the hold cases of that bench are not run here.
BENCH = """
.option method=gear
.save v(comp) v(strobe) i(vcell) i(vmtgt)

* supplies
VDD vdd 0 {vdd}
VCELL vcell 0 {vdd}
Vcas vcas 0 {vdd-1.35}

* cell stand-in and bit line
Irefc refc 0 dc 100n
XMREF refc refc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCELL bl refc vcell vcell sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cbl bl 0 1.5p

* clamp cascode and the verify and read switches
XMCAS cd vcas bl vcell sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSWV in verb cd vcell sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWR mir ver cd vcell sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMIR mir mir 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cin in 0 100f

* target sink
Ireft vdd reft dc 100n
XMTREF reft reft 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTGT tw reft 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
VMTGT itgt tw 0

* enable, verify and strobe through kit inverters
VENS ens 0 dc {vdd}
XDEN1 ens 0 0 vdd vdd enx sky130_fd_sc_hd__inv_1
XDEN2 enx 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
VVERS vers 0 pulse(0 {vdd} TON 1n 1n 1 2)
XDVE1 vers 0 0 vdd vdd verx sky130_fd_sc_hd__inv_1
XDVE2 verx 0 0 vdd vdd ver sky130_fd_sc_hd__inv_1
XDVE3 ver 0 0 vdd vdd verb sky130_fd_sc_hd__inv_1
VSTS sts 0 pulse(0 {vdd} 21u 1n 1n WIDTH 1)
XDST1 sts 0 0 vdd vdd stx sky130_fd_sc_hd__inv_1
XDST2 stx 0 0 vdd vdd strobe sky130_fd_sc_hd__inv_1

* comparator and its load
XPRE vdd 0 in itgt outp outn en preamp
XLATCH vdd 0 outp outn strobe comp compb strongarm
XLOAD1 comp 0 0 vdd vdd compl sky130_fd_sc_hd__inv_1
XLOAD2 compb 0 0 vdd vdd compbl sky130_fd_sc_hd__inv_1
"""


def settle(itgt):
    """Settle before the strobe at ITGT: that of the nearest listed level at or below it."""
    levels = [level for level in SETTLES if level <= itgt * (1 + 1e-9)]
    if not levels:
        raise ValueError(f"no settle time for ITGT {itgt:.3g} A, below the smallest listed level")
    return SETTLES[max(levels)]


def mismatch_header(text, seed):
    """The corner header with mismatch switched on and the given seed."""
    switch = re.compile(r"^(\s*\.param\s+MC_MM_SWITCH\s*=\s*)\d+\s*$", re.I | re.M)
    option = re.compile(r"^(\s*\.options?\b.*?\bseed\s*=\s*)\d+", re.I | re.M)
    if len(switch.findall(text)) != 1:
        raise ngspice.SimulationError("the corner header has no single .param MC_MM_SWITCH line")
    if len(option.findall(text)) != 1:
        raise ngspice.SimulationError("the corner header has no single .option line with a seed")
    text = switch.sub(lambda match: match[1] + "1", text)
    return option.sub(lambda match: match[1] + str(int(seed)), text)


def subcircuits(text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)}


def kit_inverter(header_text):
    """The kit's inverter, cut from the standard-cell netlist of the kit that the header names."""
    roots = re.findall(r"^\s*\.(?:include|lib)\s+\"?(\S*?/sky130A)/", header_text, re.I | re.M)
    if not roots:
        raise ngspice.SimulationError("the corner header names no sky130A kit, so the kit's inverter cannot be found")
    path = Path(roots[0]) / KIT_CELLS
    if not path.is_file():
        raise ngspice.SimulationError(f"the kit's cell netlist {path} is missing")
    match = re.search(rf"^\.subckt\s+{INVERTER}\s.*?^\.ends\b.*?$", path.read_text(), re.I | re.M | re.S)
    if not match:
        raise ngspice.SimulationError(f"{path} defines no {INVERTER}")
    return match[0] + "\n"


def cell_includes(corner, folder):
    """Files that define the preamplifier, the latch and the kit's inverter, beside the corner's netlist.

    The corner's netlist serves where it defines a block (the blocks that the bench lists), and the
    schematics in circuits/ where it does not.
    """
    listed = subcircuits(corner.netlist.read_text())
    paths = [corner.root / "circuits" / f"{name}.spice" for name in CELLS if name not in listed]
    if INVERTER not in listed:
        inverter = folder / "comparator_inverter.spice"
        inverter.write_text(kit_inverter(corner.header.read_text()))
        paths.append(inverter)
    return paths


def deck(corner, header, folder):
    """The comparator bench's deck on the given header."""
    lines = ["* comparator offset", f'.include "{header}"', f'.include "{corner.netlist}"']
    lines += [f'.include "{path}"' for path in cell_includes(corner, folder)]
    body = BENCH.replace("TON", f"{TON:.6g}").replace("WIDTH", f"{STROBE_WIDTH:.6g}")
    return "\n".join(lines) + "\n" + body.strip() + "\n.end\n"


def search(decide, half, resolution, floor, ceiling, known=(), runs=RUNS):
    """The flip of a decision, bracketed by bisection on the expected difference current.

    decide(difference) runs the comparator with the cell that far above the target and gives (above,
    measured difference). known holds earlier runs as (difference, above, measured). The flip is
    looked for within +-half first. An end of that bracket that no run has seen on its own side is
    tried once the bisection closes on it, and the bracket doubles past it when that run falls on the
    wrong side, up to floor and ceiling.
    Returns the runs just below and just above the flip, each (difference, measured), and the count
    of new runs.
    """
    if not floor < -half < half < ceiling:
        raise ValueError("the starting bracket must lie inside the reach of the search")
    if resolution <= 0:
        raise ValueError("the resolution must be positive")
    below = above = None
    low, high = -half, half
    widened = set()

    def take(point, is_above, measured):
        nonlocal below, above, low, high
        if is_above:
            if above is None or point < above[0]:
                above = (point, measured)
            while point <= low and (below is None or below[0] < low):
                if low <= floor:
                    raise ngspice.SimulationError(f"COMP reads above even with the cell {-floor:.3g} A below the target")
                low = max(floor, low - (high - low))
                widened.add("low")
        else:
            if below is None or point > below[0]:
                below = (point, measured)
            while point >= high and (above is None or above[0] > high):
                if high >= ceiling:
                    raise ngspice.SimulationError(f"COMP reads below even with the cell {ceiling:.3g} A above the target")
                high = min(ceiling, high + (high - low))
                widened.add("high")
        if below and above and below[0] >= above[0]:
            raise ngspice.SimulationError(f"COMP reads above at {above[0]:.4g} A and below at {below[0]:.4g} A from the target")

    for point, is_above, measured in known:
        take(point, is_above, measured)
    count = 0
    while True:
        lower_seen = below is not None and below[0] >= low
        upper_seen = above is not None and above[0] <= high
        lower = below[0] if lower_seen else low
        upper = above[0] if upper_seen else high
        if lower_seen and upper_seen and upper - lower <= resolution:
            return below, above, count
        # A widened end is tried at once, so the bracket grows before it is bisected
        if not lower_seen and "low" in widened:
            point = low
        elif not upper_seen and "high" in widened:
            point = high
        elif upper - lower > resolution:
            point = (lower + upper) / 2
        elif not lower_seen:
            point = low
        else:
            point = high
        if count >= runs:
            raise ngspice.SimulationError(f"no flip bracketed to {resolution:.3g} A within {runs} runs")
        count += 1
        take(point, *decide(point))

def spread(samples):
    """Mean and sample standard deviation."""
    samples = [float(sample) for sample in samples]
    if len(samples) < 2:
        raise ValueError("a spread needs at least two samples")
    if not all(math.isfinite(sample) for sample in samples):
        raise ValueError("a sample is not a finite number")
    mean = sum(samples) / len(samples)
    sigma = math.sqrt(sum((sample - mean) ** 2 for sample in samples) / (len(samples) - 1))
    return mean, sigma


def three_sigma_pct(offsets_by_itgt):
    """|mean| + 3 sigma of the offset, as a percentage of ITGT, at each ITGT."""
    found = {}
    for itgt, samples in offsets_by_itgt.items():
        if not itgt > 0:
            raise ValueError(f"ITGT {itgt} is not a positive current")
        mean, sigma = spread(samples)
        found[itgt] = (abs(mean) + 3 * sigma) / itgt * 100
    return found


class Session:
    """One ngspice process in pipe mode, which keeps its circuit and mismatch between commands."""

    def __init__(self, folder, name, deck_text):
        self.folder = Path(folder)
        self.name = name
        path = self.folder / f"{name}.sp"
        path.write_text(deck_text)
        self.log = []
        self.markers = 0
        # ngspice writes to a pipe in blocks, so its output is line-buffered through stdbuf. In pipe mode
        # it keeps a command history in HOME, which is pointed at the run's folder.
        environment = dict(os.environ, HOME=str(self.folder))
        self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-p", str(path)], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1, env=environment)
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, lines):
        """Send commands and return their output, checked for failures."""
        self.markers += 1
        marker = f"comparator_done_{self.markers}"
        try:
            self.process.stdin.write("\n".join(list(lines) + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as failure:
            self._save()
            raise ngspice.SimulationError(f"{self.name}: ngspice stopped taking commands ({failure})") from failure
        chunk = []
        while True:
            try:
                line = self.lines.get(timeout=PATIENCE)
            except queue.Empty:
                self.close()
                raise ngspice.SimulationError(f"{self.name}: ngspice gave no answer in {PATIENCE} s")
            if line is None:
                self.log += chunk
                self._save()
                raise ngspice.SimulationError(f"{self.name}: ngspice ended early: " + "".join(chunk)[-300:].strip())
            if line.strip() == marker:
                break
            chunk.append(line)
        self.log += chunk
        text = "".join(chunk)
        try:
            ngspice.check(text)
        except ngspice.SimulationError as failure:
            self._save()
            raise ngspice.SimulationError(f"{self.name}: {failure}") from failure
        return text

    def close(self):
        """Quit ngspice, keep its log and give its exit status."""
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self._save()
        return self.process.returncode

    def _save(self):
        (self.folder / f"{self.name}.log").write_text("".join(self.log))


def number(found, name, label):
    """The one finite value of a name in a command's output."""
    numbers = found.get(name)
    if not numbers or len(numbers) != 1 or not math.isfinite(numbers[0]):
        raise ngspice.SimulationError(f"{label}: no single finite value of {name}")
    return numbers[0]


def calibrate(session, itgt, label):
    """Cell current per unit of reference ratio and the sink's current, from an operating point."""
    text = session.command([f"alter Ireft dc = {itgt:.9g}", f"alter Irefc dc = {itgt:.9g}", "op",
                            "let cell_op = -i(vcell)", "let sink_op = i(vmtgt)", "print cell_op", "print sink_op",
                            "destroy all"])
    found = ngspice.values(text)
    cell, sink = number(found, "cell_op", label), number(found, "sink_op", label)
    if not (cell > 0 and sink > 0):
        raise ngspice.SimulationError(f"{label}: cell {cell:.4g} A and sink {sink:.4g} A at the operating point")
    return cell, sink


def decision(session, itgt, ratio, settle_time, vdd, label):
    """COMP at the strobe with the reference at ratio times ITGT: (above, cell less sink in amperes)."""
    strobe = TON + settle_time
    read = strobe + READ_DELAY
    start = strobe - settle_time / 10
    text = session.command([
        f"alter Ireft dc = {itgt:.9g}",
        f"alter Irefc dc = {itgt * ratio:.12g}",
        f"alter @VSTS[pulse] = [ 0 {vdd:.6g} {strobe:.9g} 1n 1n {STROBE_WIDTH:.6g} 1 ]",
        f"tran {settle_time / STEPS:.6g} {read + 1e-9:.9g}",
        f"meas tran vcomp find v(comp) at={read:.9g}",
        f"meas tran icell avg i(vcell) from={start:.9g} to={strobe:.9g}",
        f"meas tran isink avg i(vmtgt) from={start:.9g} to={strobe:.9g}",
        f"meas tran strobe_at when v(strobe)={vdd / 2:.6g} rise=1",
        "destroy all",
    ])
    found = ngspice.values(text)
    vcomp, icell, isink = (number(found, name, label) for name in ("vcomp", "icell", "isink"))
    edge = number(found, "strobe_at", label)
    if not strobe <= edge <= strobe + STROBE_SLACK:
        raise ngspice.SimulationError(f"{label}: STROBE rose at {edge:.6g} s, not at {strobe:.6g} s")
    if 0.1 * vdd < vcomp < 0.9 * vdd:
        raise ngspice.SimulationError(f"{label}: COMP at {vcomp:.3g} V, not at a rail, {READ_DELAY * 1e9:.0f} ns after the strobe")
    return vcomp >= 0.9 * vdd, -icell - isink


def level_offset(session, itgt, vdd, label, log, earlier=()):
    """Offset at one ITGT, the cell current less the sink's at which COMP flips, and the first run's shift.

    An operating point gives the cell current per unit of reference ratio and the sink's current,
    and so the reference for the first transient. Its cell current differs from the settled verify's
    by up to 0.5% at 1 uA, and its slope by up to 15%, so the search takes its scale from the
    transients: a first run that falls outside the starting bracket is followed by one aimed at its
    centre, and the two give the slope. earlier holds (offset, shift) of other samples at this ITGT.
    The first transient aims at their mean offset, corrected by their mean shift, and the search
    starts on a bracket a quarter as wide.
    """
    settle_time = settle(itgt)
    cell, sink = calibrate(session, itgt, label)
    half = START * (SPREAD[0] * itgt + SPREAD[1])
    expected = shift = 0.0
    if earlier:
        expected = sum(offset for offset, _ in earlier) / len(earlier)
        shift = sum(moved for _, moved in earlier) / len(earlier)
        half /= 4
    aim = expected - shift
    first = (sink + aim) / cell
    runs = [(first, *decision(session, itgt, first, settle_time, vdd, label))]
    anchor, slope = runs[0], cell
    if abs(anchor[2] - expected) > half:
        ratio = anchor[0] + (expected - anchor[2]) / cell
        runs.append((ratio, *decision(session, itgt, ratio, settle_time, vdd, label)))
        secant = (runs[1][2] - runs[0][2]) / (runs[1][0] - runs[0][0])
        if 0.5 * cell < secant < 2 * cell:
            slope = secant
        anchor = runs[1]

    def coordinate(ratio):
        return (ratio - anchor[0]) * slope + anchor[2] - expected

    def decide(difference):
        return decision(session, itgt, anchor[0] + (difference + expected - anchor[2]) / slope, settle_time, vdd, label)

    floor = max(REACH[0] * itgt - expected, coordinate(0.05 * anchor[0]))
    known = [(coordinate(ratio), is_above, measured) for ratio, is_above, measured in runs]
    below, above, count = search(decide, half, RESOLUTION[0] * itgt + RESOLUTION[1], floor, REACH[1] * itgt - expected,
                                 known=known)
    offset = (below[1] + above[1]) / 2
    log(f"{label}: offset {offset * 1e9:.4f} nA, {offset / itgt * 100:.4f}% of ITGT, after {count + len(runs)} transients")
    return offset, runs[0][2] - aim


def offsets(corner, itgts=(3e-9, 10e-9, 100e-9, 1e-6), seeds=(1, 2, 3, 4, 5), log=print):
    """Comparator offset in amperes at each ITGT, one mismatch sample for each seed: {itgt: [offsets]}.

    The offset is the cell current less ITGT at which COMP flips, positive when the cell must exceed
    ITGT to read above. Each seed's sample runs in one ngspice process on a copy of the corner's
    header with mismatch on. seeds=None gives one run on the corner's own header, without mismatch.
    """
    itgts = [float(itgt) for itgt in itgts]
    for itgt in itgts:
        settle(itgt)
    samples = [None] if seeds is None else [int(seed) for seed in seeds]
    found = {itgt: [] for itgt in itgts}
    earlier = {itgt: [] for itgt in itgts}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    for seed in samples:
        if seed is None:
            name, header = "comparator_nominal", corner.header
        else:
            name = f"comparator_seed{seed}"
            header = corner.folder / f"{name}_header.spice"
            header.write_text(mismatch_header(corner.header.read_text(), seed))
        session = Session(corner.folder, name, deck(corner, header, corner.folder))
        try:
            session.command([])
            for itgt in itgts:
                where = "nominal" if seed is None else f"seed {seed}"
                label = f"comparator at {corner.name}, ITGT {itgt * 1e9:g} nA, {where}"
                offset, shift = level_offset(session, itgt, corner.vdd, label, log, earlier[itgt])
                found[itgt].append(offset)
                earlier[itgt].append((offset, shift))
        finally:
            status = session.close()
        if status:
            raise ngspice.SimulationError(f"{name}: ngspice exited with {status}")
        ngspice.STEPPED[name] = ngspice.steppings("".join(session.log))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    log(f"comparator offsets at {corner.name}: {len(itgts)} levels, {len(samples)} samples, {seconds:.1f} CPU-s in ngspice")
    return found
