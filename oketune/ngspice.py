"""ngspice runs for the command benches."""

import math
import os
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_][\w.\[\]]*)\s*=\s*({NUMBER}|nan|-?inf)(?:\s+(?:from|at|targ|trig|with)\s*=.*)?\s*$", re.I)
FAILURES = re.compile(
    r"^\s*(error\b|error:|fatal\b)|simulation\(s\) aborted|Timestep too small|no such vector|"
    r"is not available or has zero length|singular matrix|Transient op finished|"
    r"could not find a valid modelname|Unable to find definition|unknown subckt|Too (few|many) parameters",
    re.I | re.M,
)

# Notes that ngspice writes to stderr when Newton fails at an operating point
STEPPING_START = re.compile(r"Starting (?:true |dynamic |spice3 )?(?:gmin|source) stepping", re.I)
STEPPING_END = re.compile(r"(?:gmin|source) stepping (completed|failed)", re.I)
ANALYSIS = re.compile(r"^Doing analysis at TEMP", re.M)


class SimulationError(RuntimeError):
    """An ngspice run that did not give trustworthy numbers."""


class Corner:
    """The conditions that signoff hands a command bench through its environment."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
        missing = [name for name in needed if not environment.get(name)]
        if missing:
            raise SimulationError("the bench runs only under signoff; missing " + ", ".join(missing))
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.name = environment["SIGNOFF_CORNER"]
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.temp = float(environment["SIGNOFF_TEMP"])
        self.vprog = float(environment.get("SIGNOFF_VPROG", "5.0"))
        self.process = environment.get("SIGNOFF_PROCESS", "tt")
        self.seed = environment.get("SIGNOFF_SEED", "")
        self.root = Path(__file__).resolve().parent.parent


def values(text):
    """Every 'name = number' line of a log, as {name: [numbers]}."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found.setdefault(match[1].lower(), []).append(float(match[2]))
    return found


def check(text, returncode=0):
    """Raise SimulationError when a log shows that the run failed."""
    if returncode:
        raise SimulationError(f"ngspice exited with {returncode}: " + _first_failure(text))
    match = FAILURES.search(text)
    if match:
        raise SimulationError("ngspice: " + _first_failure(text))


def steppings(text):
    """Operating points of a log that needed gmin or source stepping.

    The notes go to stderr and the analysis lines to stdout, whose buffers interleave in no
    fixed order, so an operating point is told apart by its notes alone: a stepping that
    starts right after a failed one belongs to the same operating point.
    """
    if not ANALYSIS.search(text):
        raise SimulationError("the log shows no analysis, so its operating points cannot be counted")
    count = 0
    open_step = False
    after_failure = False
    for line in text.splitlines():
        if STEPPING_START.search(line):
            if open_step:
                raise SimulationError("a stepping started before the previous one ended: " + line.strip()[:120])
            if not after_failure:
                count += 1
            open_step, after_failure = True, False
            continue
        end = STEPPING_END.search(line)
        if end:
            if not open_step:
                raise SimulationError("a stepping ended that never started: " + line.strip()[:120])
            open_step, after_failure = False, end[1].lower() == "failed"
    if open_step:
        raise SimulationError("the log ends inside a gmin or source stepping")
    return count


def _first_failure(text):
    for line in text.splitlines():
        if FAILURES.search(line):
            return line.strip()[:200]
    return text.strip().splitlines()[-1][:200] if text.strip() else "no output"


def deck(corner, title, body, includes=()):
    """A whole deck: title, the corner's header, the listed cells, other blocks, then the body."""
    lines = [f"* {title}", f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    lines += [f'.include "{corner.root / path}"' for path in includes]
    return "\n".join(lines) + "\n" + body.strip() + "\n.end\n"


# Operating points that needed stepping, by run name, over the life of the process
STEPPED = {}


def run(corner, name, text, timeout=1800):
    """Run one deck in the bench's folder and return its values. Any failure raises.

    The count of operating points that needed gmin or source stepping goes to STEPPED.
    """
    path = corner.folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=corner.folder, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (corner.folder / f"{name}.log").write_text(log)
    check(log, done.returncode)
    STEPPED[name] = steppings(log)
    found = values(log)
    bad = [key for key, numbers in found.items() if not all(math.isfinite(number) for number in numbers)]
    if bad:
        raise SimulationError(f"{name}: no finite value for {', '.join(sorted(bad)[:4])}")
    return found


def single(found, name):
    """The one value printed under a name."""
    numbers = found.get(name.lower())
    if not numbers:
        raise SimulationError(f"the run printed no value for {name}")
    return numbers[-1]
