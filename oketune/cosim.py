"""Controller under cocotb over the column model"""

import json
import os
import pickle
import pickletools
import sys
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import First, Timer

from . import tune as timing

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "benches/tune_harness.sv"
CONTROLLER = ROOT / "rtl/tune_controller.sv"
TOP = "tune_harness"
MODULE = "oketune.cosim"

ARRAY_BEFORE = "array.pkl"
ARRAY_AFTER = "array_after.pkl"
JOBS = "jobs.json"
RESULTS = "results.json"
RESULTS_XML = "results.xml"
BUILD_LOG = "build.log"
SIMULATION_LOG = "simulation.log"

MODE_READ, MODE_VERIFY, MODE_PROGRAM, MODE_ERASE = 0, 1, 2, 3
MODE_NAMES = {MODE_READ: "read", MODE_VERIFY: "verify", MODE_PROGRAM: "program", MODE_ERASE: "erase"}

MAX_CYCLES = 100
RESET_CLOCKS = 3

# The column's latch resolves this long after STROBE rises
LATCH_DELAY_NS = 100

# Rule counters of the harness's checker
RULES = ["reset_state", "unknown", "pulse_mode", "verify_only", "row_select", "column_select"]


def parameters(unit_cycles=timing.UNIT_CYCLES):
    """Harness timing, the tune bench's own except for the unit pulse."""
    return {"HALF_PERIOD": timing.CLOCK_HALF_PERIOD, "UNIT_CYCLES": unit_cycles,
            "PRECHARGE_CYCLES": timing.PRECHARGE_CYCLES, "SETTLE_CYCLES": timing.SETTLE_CYCLES,
            "SETUP_CYCLES": timing.SETUP_CYCLES, "STROBE_CYCLES": timing.STROBE_CYCLES}


def cycle_clocks(code, unit_cycles=timing.UNIT_CYCLES):
    """Clocks of one tune cycle at a code: setup, pulse, hold, precharge, settle, strobe, two waits, decide."""
    return (2 * timing.SETUP_CYCLES + (code + 1) * unit_cycles + timing.PRECHARGE_CYCLES
            + timing.SETTLE_CYCLES + timing.STROBE_CYCLES + 3)


def clock_limit(unit_cycles=timing.UNIT_CYCLES):
    """Clocks after which a job that ends in neither DONE nor FAIL has hung, twice the longest legal tune."""
    return 2 * MAX_CYCLES * cycle_clocks(MAX_CYCLES - 1, unit_cycles)


def tune(array, jobs, folder, log=print, controller=CONTROLLER, unit_cycles=timing.UNIT_CYCLES):
    """Tune each (cell, target) of jobs in turn under the controller; return the results and the array after.

    unit_cycles is the controller's unit pulse in clocks. Each result holds cell, target, cycles, done, fail,
    pulses as (polarity, width in seconds, COMP), the final read where the array has read_current, the
    harness's rule counts over that job and the strobes that followed no pulse. COMP is the level that the latch held at the end of its valid window, which is
    the decision the controller must sample. Any build error, simulator crash, missing result or hung job
    raises RuntimeError.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not jobs:
        raise ValueError("no jobs to tune")
    if not (isinstance(unit_cycles, int) and unit_cycles >= 1):
        raise ValueError(f"a unit pulse of {unit_cycles!r} clocks is not a whole number of at least one")
    entries = []
    for cell, target in jobs:
        if cell[0] not in ("p", "n") or int(cell[1]) not in range(8) or not float(target) > 0:
            raise ValueError(f"job {cell}, {target} names no cell of the column or no positive target")
        entries.append({"cell": [cell[0], int(cell[1])], "target": float(target)})
    for name in (ARRAY_AFTER, RESULTS, RESULTS_XML):
        (folder / name).unlink(missing_ok=True)
    # Protocol 2 names each class in a GLOBAL opcode, which import_folders() reads
    pickled = pickle.dumps(array, protocol=2)
    (folder / ARRAY_BEFORE).write_bytes(pickled)
    (folder / JOBS).write_text(json.dumps(entries))

    # The runner takes half a second to import, so the simulator's side never loads it
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    log(f"building the tune harness in {folder / 'build'}")
    try:
        runner.build(sources=[Path(controller), HARNESS], hdl_toplevel=TOP, parameters=parameters(unit_cycles),
                     build_dir=folder / "build", always=True, log_file=folder / BUILD_LOG)
    except (RuntimeError, SystemExit, OSError) as error:
        raise RuntimeError(f"the tune harness did not build: {tail(folder / BUILD_LOG)}") from error
    log(f"running {len(jobs)} tunes under the controller, log in {folder / SIMULATION_LOG}")

    # The runner hands sys.path to the simulator's Python, which must import oketune and the array's classes
    saved = list(sys.path)
    sys.path[:0] = [path for path in [str(ROOT)] + import_folders(pickled) if path not in sys.path]
    try:
        found = runner.test(test_module=MODULE, hdl_toplevel=TOP, build_dir=folder / "build", test_dir=folder,
                            extra_env={"TUNE_FOLDER": str(folder), "TUNE_UNIT_CYCLES": str(unit_cycles)},
                            log_file=folder / SIMULATION_LOG, results_xml=str(folder / RESULTS_XML))
    except (RuntimeError, SystemExit, OSError) as error:
        raise RuntimeError(f"the simulation stopped: {tail(folder / SIMULATION_LOG)}") from error
    finally:
        sys.path[:] = saved

    try:
        total, failed = get_results(Path(found))
    except RuntimeError as error:
        raise RuntimeError(f"the simulation wrote no test result: {tail(folder / SIMULATION_LOG)}") from error
    if not (folder / RESULTS).exists():
        raise RuntimeError(f"the simulation wrote no {RESULTS}: {tail(folder / SIMULATION_LOG)}")
    try:
        written = json.loads((folder / RESULTS).read_text())
        records = written["jobs"]
    except (ValueError, KeyError) as error:
        raise RuntimeError(f"{RESULTS} is garbled: {error}") from error
    if written.get("error"):
        raise RuntimeError(written["error"])
    if failed or total != 1:
        raise RuntimeError(f"the cocotb test failed: {tail(folder / SIMULATION_LOG)}")
    if len(records) != len(jobs):
        raise RuntimeError(f"{RESULTS} holds {len(records)} tunes of {len(jobs)}")
    if not (folder / ARRAY_AFTER).exists():
        raise RuntimeError(f"the simulation wrote no {ARRAY_AFTER}")
    array_after = pickle.loads((folder / ARRAY_AFTER).read_bytes())

    results = []
    for record in records:
        result = {"cell": (record["cell"][0], record["cell"][1]), "target": record["target"],
                  "cycles": record["cycles"], "done": record["done"], "fail": record["fail"],
                  "pulses": [(polarity, width, comp) for polarity, width, comp in record["pulses"]],
                  "final_read": record["final_read"], "rules": record["rules"], "stray_strobes": record["stray_strobes"]}
        results.append(result)
        log("  " + summary(result))
    return results, array_after


def summary(result):
    """One line on a tune's outcome."""
    cell = f"{result['cell'][0]}{result['cell'][1]}"
    outcome = "DONE" if result["done"] else "FAIL" if result["fail"] else "neither DONE nor FAIL"
    line = f"{cell} to {result['target'] * 1e9:.3f} nA: {outcome} after {result['cycles']} cycles, {len(result['pulses'])} pulses"
    if result.get("final_read") is not None:
        line += f", reads {result['final_read'] * 1e9:.3f} nA"
    return line


def import_folders(pickled):
    """Folders from which the simulator's Python imports the modules of the classes in a pickle."""
    folders = []
    for opcode, argument, _ in pickletools.genops(pickled):
        if opcode.name != "GLOBAL":
            continue
        name = argument.split(" ")[0]
        path = getattr(sys.modules.get(name), "__file__", None)
        if not path:
            continue
        folder = Path(path).resolve().parent
        for _ in range(name.count(".") + (Path(path).name == "__init__.py")):
            folder = folder.parent
        if str(folder) not in folders:
            folders.append(str(folder))
    return folders


def tail(path, lines=12):
    """Last lines of a log, or a note that it is missing."""
    if not Path(path).exists():
        return f"{Path(path).name} is missing"
    return "\n".join(Path(path).read_text(errors="replace").splitlines()[-lines:])


# Simulator side

class Column:
    """The column as the controller sees it: pulses move the array, strobes latch its decision on COMP."""

    def __init__(self, dut, array):
        self.dut = dut
        self.array = array
        self.job = None

    def mode(self):
        value = self.dut.mode.value
        return value.to_unsigned() if value.is_resolvable else None

    def polarity(self):
        return MODE_NAMES.get(self.mode(), "unknown")

    async def pulses(self):
        """At each PULSE fall, one tune pulse of the measured width into the array."""
        dut = self.dut
        while True:
            await dut.pulse.rising_edge
            began = get_sim_time("ns")
            polarity = self.polarity()
            await dut.pulse.falling_edge
            width = round(get_sim_time("ns") - began) / 1e9
            ended = self.polarity()
            if ended != polarity:
                polarity = f"{polarity} to {ended}"
            elif polarity in ("program", "erase"):
                self.array.pulse(tuple(self.job["cell"]), polarity, width)
            self.job["pulses"].append([polarity, width, None])

    async def strobes(self):
        """At each STROBE rise, the array's decision, held on COMP until STROBE falls or MODE leaves verify."""
        dut = self.dut
        while True:
            await dut.strobe.rising_edge
            level = 0
            if self.mode() == MODE_VERIFY and self.array.above(tuple(self.job["cell"]), self.job["target"]):
                latch = Timer(LATCH_DELAY_NS, "ns")
                if await First(latch, dut.strobe.falling_edge, dut.mode.value_change) is latch:
                    level = 1
                    dut.comp.value = 1
            while dut.strobe.value == 1 and self.mode() == MODE_VERIFY:
                await First(dut.strobe.falling_edge, dut.mode.value_change)
            dut.comp.value = 0
            pulses = self.job["pulses"]
            if pulses and pulses[-1][2] is None:
                pulses[-1][2] = level
            else:
                self.job["stray_strobes"] += 1

    def rules(self):
        return {name: getattr(self.dut.rules, name).value.to_unsigned() for name in RULES}


def record(job):
    return {"cell": job["cell"], "target": job["target"], "pulses": [], "stray_strobes": 0}


@cocotb.test()
async def run_jobs(dut):
    """Reset once, then tune every job of the work folder in turn."""
    folder = Path(os.environ["TUNE_FOLDER"])
    array = pickle.loads((folder / ARRAY_BEFORE).read_bytes())
    jobs = json.loads((folder / JOBS).read_text())
    column = Column(dut, array)
    period = 2 * timing.CLOCK_HALF_PERIOD * 1000
    clocks = clock_limit(int(os.environ["TUNE_UNIT_CYCLES"]))
    records = [record(job) for job in jobs]

    # Pulses and strobes before the first START count against the first job
    column.job = records[0]
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.comp.value = 0
    dut.row_address.value = 0
    dut.column.value = 0
    cocotb.start_soon(column.pulses())
    cocotb.start_soon(column.strobes())
    for _ in range(RESET_CLOCKS):
        await dut.clk.falling_edge
    dut.rst_n.value = 1
    await dut.clk.falling_edge

    counted = {name: 0 for name in RULES}
    error = None
    for index, (job, entry) in enumerate(zip(jobs, records)):
        column.job = entry
        kind, row = job["cell"]
        dut.row_address.value = row
        dut.column.value = int(kind == "n")
        await dut.clk.falling_edge
        dut.start.value = 1
        await dut.clk.falling_edge
        dut.start.value = 0
        limit = Timer(clocks * period, "ns")
        if await First(dut.done.rising_edge, dut.fail.rising_edge, limit) is limit:
            error = f"tune {index + 1} of {kind}{row} reached neither DONE nor FAIL within {clocks} clocks"
        # A quarter clock lets the last strobe's window close
        await Timer(period // 4, "ns")
        entry["done"] = dut.done.value == 1
        entry["fail"] = dut.fail.value == 1
        entry["cycles"] = dut.cycles.value.to_unsigned() if dut.cycles.value.is_resolvable else None
        read = getattr(array, "read_current", None)
        entry["final_read"] = float(read((kind, row))) if read else None
        now = column.rules()
        entry["rules"] = {name: now[name] - counted[name] for name in RULES}
        counted = now
        dut._log.info(f"tune {index + 1} of {len(jobs)}: {summary(entry)}")
        if error:
            break

    (folder / RESULTS).write_text(json.dumps({"jobs": records if not error else [], "error": error}))
    if error:
        raise AssertionError(error)
    (folder / ARRAY_AFTER).write_bytes(pickle.dumps(array))
