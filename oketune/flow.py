"""Figures of the controller's run through the stock OpenROAD flow."""

import json
import math
import re
import sys
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "tune_controller"
CORNERS = ("slow", "fast")
DERATED = "5%"
PLAIN = "none"

# Agreement between the corner table and the flow's own worst slack, in ns
METRIC_TOLERANCE = 0.0015

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK_ROW = re.compile(rf"^(\w+)\s+(\S+)\s+({NUMBER})\s+({NUMBER})$")
CPU_TIME = re.compile(rf"CPU time: user ({NUMBER}) sys ({NUMBER})")
TIMER_MESSAGE = re.compile(r"^\[(?:WARNING|ERROR) STA-\d+\].*$", re.M)


class FlowError(RuntimeError):
    """A flow report that is missing, incomplete or unreadable."""


def folders(work_home):
    """The flow's logs and reports folders under its work folder."""
    tail = Path(PLATFORM) / DESIGN / "base"
    return Path(work_home) / "logs" / tail, Path(work_home) / "reports" / tail


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable metrics {path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"unreadable metrics {path}: not a table")
    return metrics


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path} has no number under {key}")
    return value


def route_violations(route_metrics_path, drc_report_path):
    """Violations left by the detailed router, from its metrics and its violation report."""
    counted = metric(read_metrics(route_metrics_path), "detailedroute__route__drc_errors", route_metrics_path)
    if counted < 0 or counted != int(counted):
        raise FlowError(f"{route_metrics_path} gives {counted} routing violations")
    listed = len(re.findall(r"^\s*violation type:", read_text(drc_report_path), re.M))
    if listed != counted:
        raise FlowError(f"the router counts {int(counted)} violations but {drc_report_path} lists {listed}")
    return int(counted)


def corner_slack(path):
    """{(corner, derate): (setup ns, hold ns)} from the flow's corner table."""
    rows = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = SLACK_ROW.match(line)
        if not match:
            raise FlowError(f"{path}:{number}: unreadable line '{line}'")
        corner, derate = match.group(1), match.group(2)
        setup, hold = float(match.group(3)), float(match.group(4))
        if derate not in (DERATED, PLAIN):
            raise FlowError(f"{path}:{number}: unknown derate '{derate}'")
        # OpenSTA gives about 1e30 where no path is constrained
        if abs(setup) > 1e6 or abs(hold) > 1e6:
            raise FlowError(f"{path}:{number}: no constrained path at {corner}")
        if (corner, derate) in rows:
            raise FlowError(f"{path}:{number}: {corner} {derate} appears twice")
        rows[corner, derate] = (setup, hold)
    for corner in CORNERS:
        for derate in (DERATED, PLAIN):
            if (corner, derate) not in rows:
                raise FlowError(f"{path} has no row for {corner} with derate {derate}")
    return rows


def worst_slack(rows):
    """Worst derated setup and hold slack over the corners, after checking that the derate cost slack at each."""
    for corner in CORNERS:
        derated, plain = rows[corner, DERATED], rows[corner, PLAIN]
        for kind, with_derate, without in zip(("setup", "hold"), derated, plain):
            if not with_derate < without:
                raise FlowError(
                    f"the derate did not reach {kind} at {corner}: {with_derate} ns with it, {without} ns without"
                )
    setup = min(rows[corner, DERATED][0] for corner in CORNERS)
    hold = min(rows[corner, DERATED][1] for corner in CORNERS)
    return setup, hold


def check_against_flow(setup, hold, finish_metrics_path):
    """The corner table must agree with the worst slack of the flow's final report."""
    metrics = read_metrics(finish_metrics_path)
    for kind, value in (("setup", setup), ("hold", hold)):
        reported = metric(metrics, f"finish__timing__{kind}__ws", finish_metrics_path)
        if abs(reported - value) > METRIC_TOLERANCE:
            raise FlowError(f"worst {kind} slack {value} ns of the corner table differs from the flow's {reported} ns")


def timer_messages(log_folder):
    """The timer's warnings and errors in the step logs, such as a constraint that matches nothing."""
    logs = sorted(Path(log_folder).glob("*.log"))
    if not logs:
        raise FlowError(f"no step logs in {log_folder}")
    found = []
    for log in logs:
        for line in TIMER_MESSAGE.findall(log.read_text(errors="replace")):
            if line not in found:
                found.append(line)
    if found:
        raise FlowError(f"the timer warned while reading the constraints: {'; '.join(found)}")


def cpu_seconds(log_folder):
    """CPU seconds of the flow's steps, from the time lines of their logs."""
    total = 0.0
    logs = sorted(Path(log_folder).glob("*.log"))
    for log in logs:
        for user, system in CPU_TIME.findall(log.read_text(errors="replace")):
            total += float(user) + float(system)
    return total, len(logs)


def figures(work_home):
    """Routing violations, worst setup slack and worst hold slack, with the corner rows."""
    logs, reports = folders(work_home)
    timer_messages(logs)
    violations = route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")
    rows = corner_slack(reports / "6_corner_slack.rpt")
    setup, hold = worst_slack(rows)
    check_against_flow(setup, hold, logs / "6_report.json")
    return violations, setup, hold, rows


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m oketune.flow WORK_HOME", file=sys.stderr)
        return 2
    try:
        violations, setup, hold, rows = figures(argv[1])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for (corner, derate), (corner_setup, corner_hold) in sorted(rows.items()):
        print(f"flow: {corner} corner, derate {derate}: setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns")
    seconds, steps = cpu_seconds(folders(argv[1])[0])
    print(f"flow: {steps} step logs, {seconds:.0f} CPU seconds in the flow's timed steps")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
