import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = "ihp-sg13g2"
DESIGN = "imacal_logic"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CORNER_FIGURES = ("setup_slack_ns", "hold_slack_ns", "cells", "unrouted_nets")


class ReportError(RuntimeError):
    pass


# REPORT PARSING
def last_count(text, pattern, what):
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise ReportError(f"no {what} found")
    return int(counts[-1])


def route_violations(log, report):
    """DRC violations left by the detailed router: its log's last count, which its report must list."""
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise ReportError("the detailed-route log does not reach the end of routing")
    counted = last_count(log, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", "detailed-route violation count")
    listed = 0
    for line in report.splitlines():
        if line.startswith("violation type: "):
            listed += 1
        elif line.strip() and not line[0].isspace():
            raise ReportError(f"unexpected line in the DRC report: {line!r}")
    if listed != counted:
        raise ReportError(f"the DRC report lists {listed} violations and the route log counts {counted}")
    return counted


def antenna_violations(log, report):
    """Nets that break the antenna rule after the last check of the detailed-route step."""
    nets = last_count(log, r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", "antenna check")
    if nets == 0 and report.strip():
        raise ReportError("the antenna check counts no violation but its report is not empty")
    return nets


def figures(text, names):
    """The named 'name = number' lines of a tool's output; every name must be there, once."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in values:
            raise ReportError(f"{name} is printed twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise ReportError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(values[name]):
            raise ReportError(f"{name} is not finite: {value!r}")
    missing = [name for name in names if name not in values]
    if missing:
        raise ReportError(f"missing figures: {', '.join(missing)}")
    return values


def slack_figures(corners):
    """Each corner's setup and hold slack, and the worst of the corners."""
    lines = {}
    for name in ("setup", "hold"):
        for corner, values in corners.items():
            lines[f"{name}_slack_{corner}_ns"] = values[f"{name}_slack_ns"]
        lines[f"{name}_slack_ns"] = min(values[f"{name}_slack_ns"] for values in corners.values())
    return lines


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"can't read {path}: {error.strerror}") from None


# FLOW
def run_logged(command, log_path, cwd, env):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode:
        tail = read(log_path).splitlines()[-30:]
        raise RuntimeError("\n".join([*tail, f"{command[0]} exited with {result.returncode}; see {log_path}"]))


def build(work, flow_home):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder / PLATFORM / DESIGN, ignore_errors=True)
    # Yosys's abc hangs under a long TMPDIR.
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}"]
    run_logged(command, work / "flow.log", work, env)


def time_corner(work, flow_home, corner):
    results = work / "results" / PLATFORM / DESIGN / "base"
    env = dict(
        os.environ,
        IMACAL_LIBERTY=str(flow_home / "platforms" / PLATFORM / "lib" / LIBERTY[corner]),
        IMACAL_ODB=str(results / "6_final.odb"),
        IMACAL_SPEF=str(results / "6_final.spef"),
        IMACAL_SDC=str(ROOT / "flow" / "imacal_logic.sdc"),
    )
    log_path = work / f"timing_{corner}.log"
    command = ["openroad", "-no_init", "-threads", "1", "-exit", str(ROOT / "flow" / "corner_timing.tcl")]
    run_logged(command, log_path, work, env)
    return figures(read(log_path), CORNER_FIGURES)


def main():
    start = time.monotonic()
    if not os.environ.get("FLOW_HOME"):
        print("FLOW_HOME is not set", file=sys.stderr)
        return 1
    flow_home = Path(os.environ["FLOW_HOME"])
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    cores = os.environ.get("NUM_CORES", "4")

    try:
        build(work, flow_home)
        corners = {corner: time_corner(work, flow_home, corner) for corner in LIBERTY}
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        route_log = read(logs / "5_2_route.log")
        drc = route_violations(route_log, read(reports / "5_route_drc.rpt"))
        antenna = antenna_violations(route_log, read(reports / "drt_antennas.log"))
    except (ReportError, RuntimeError, OSError) as error:
        print(error, file=sys.stderr)
        return 1

    slow, fast = corners["slow"], corners["fast"]
    if slow["cells"] != fast["cells"] or slow["unrouted_nets"] != fast["unrouted_nets"]:
        print("the two corner sessions read different layouts", file=sys.stderr)
        return 1
    unrouted = int(slow["unrouted_nets"])
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(item.ru_utime + item.ru_stime for item in usage)

    print(f"figures from the routed layout (6_final.odb and 6_final.spef) of the stock OpenROAD flow, platform {PLATFORM}, "
          f"on {cores} cores; each corner timed alone with its Liberty and 5% early and late derates")
    print(f"violations: {drc} from detailed-route DRC, {unrouted} unrouted nets, {antenna} antenna nets")
    for name, value in slack_figures(corners).items():
        print(f"{name} = {value:.4f}")
    print(f"violations = {drc + unrouted + antenna}")
    print(f"cells = {int(slow['cells'])}")
    print(f"cpu_s = {cpu:.0f}")
    print(f"wall_s = {time.monotonic() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
