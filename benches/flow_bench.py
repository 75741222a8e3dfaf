"""Flow bench: tx_logic through the ORFS asap7 flow, then each corner timed alone."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "tx_logic.sdc"
CORNER_TCL = FLOW / "corner_timing.tcl"
DESIGN = "tx_logic"
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
SECTIONS = ["units", "setup", "hold", "derate", "area", "cells", "checks", "end"]
TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"

# One thread: the flow of commit 0aa8881 took 481 CPU s on one and that of 93077cd 546
# on two, with equal figures, and CPU time is the tighter of CI's budgets.
THREADS = 1


# Report parsing

def route_violations(log):
    """Violation count after the detailed router's last iteration."""
    if not re.search(r"DRT-0198\]\s+Complete detail routing", log):
        raise ValueError("detailed routing log has no completion line")
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\S+?)\.?$", log, re.M)
    if not counts:
        raise ValueError("detailed routing log has no violation count")
    if not counts[-1].isdigit():
        raise ValueError(f"violation count {counts[-1]!r} is not a number")
    return int(counts[-1])


def sections(report):
    """The report's '== name' sections, every one of them required."""
    found = {}
    name = None
    for line in report.splitlines():
        heading = re.fullmatch(r"== (\w+)", line.strip())
        if heading:
            name = heading.group(1)
            found[name] = []
        elif name:
            found[name].append(line)
    missing = [name for name in SECTIONS if name not in found]
    if missing:
        raise ValueError(f"timing report lacks section {', '.join(missing)}")
    return {name: "\n".join(lines) for name, lines in found.items()}


def time_scale(units):
    """ns in one of the timer's time units."""
    match = re.search(r"^\s*time\s+1(\w+)\s*$", units, re.M)
    if not match or match.group(1) not in TIME_UNITS:
        raise ValueError("units section gives no known time unit")
    return TIME_UNITS[match.group(1)]


def worst_slack(paths, scale):
    """Smallest slack of the reported path groups, in ns."""
    slacks = []
    for line in paths.splitlines():
        if "slack (" not in line:
            continue
        match = re.fullmatch(rf"\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*", line)
        if not match:
            raise ValueError(f"unreadable slack line {line.strip()!r}")
        slack = float(match.group(1))
        if (slack < 0) != (match.group(2) == "VIOLATED"):
            raise ValueError(f"slack line {line.strip()!r} contradicts itself")
        slacks.append(slack * scale)
    if not slacks:
        raise ValueError("no timed path in the section")
    return min(slacks)


def derate_pct(derates):
    """Smallest derate of early and late cell and net delays, in percent; one not set counts 0."""
    smallest = {(kind, side): None for kind in ("cell_delay", "net_delay") for side in ("early", "late")}
    for line in derates.splitlines():
        if not line.strip():
            continue
        words = line.split()
        if words[0] != "set_timing_derate" or not re.fullmatch(NUMBER, words[-1]):
            raise ValueError(f"unreadable derate line {line.strip()!r}")
        factor = float(words[-1])
        sides = [side for side in ("early", "late") if f"-{side}" in words]
        kinds = [kind for kind in ("cell_delay", "net_delay", "cell_check") if f"-{kind}" in words]
        if len(sides) != 1:
            raise ValueError(f"derate line {line.strip()!r} names no single side")
        if not kinds:
            kinds = ["cell_delay", "net_delay", "cell_check"]
        side = sides[0]
        percent = 100 * ((1 - factor) if side == "early" else (factor - 1))
        for kind in kinds:
            if (kind, side) in smallest:
                held = smallest[(kind, side)]
                smallest[(kind, side)] = percent if held is None else min(held, percent)
    return min(0.0 if percent is None else percent for percent in smallest.values())


def design_area(area):
    match = re.search(rf"^Design area ({NUMBER}) u(?:m)?\^2 ({NUMBER})% utilization", area, re.M)
    if not match:
        raise ValueError("area section has no design area")
    return float(match.group(1)), float(match.group(2))


def cell_count(cells):
    match = re.search(r"^cells (\d+)\s*$", cells, re.M)
    if not match:
        raise ValueError("cells section has no count")
    return int(match.group(1))


def corner_figures(report):
    """Setup and hold slack (ns), derate (%), area and cells of one corner's report."""
    parts = sections(report)
    scale = time_scale(parts["units"])
    area, utilisation = design_area(parts["area"])
    return {
        "setup": worst_slack(parts["setup"], scale),
        "hold": worst_slack(parts["hold"], scale),
        "derate": derate_pct(parts["derate"]),
        "area": area,
        "utilisation": utilisation,
        "cells": cell_count(parts["cells"]),
    }


# Runs

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def commit():
    """Commit of the tree that ran, for the layout plot's title."""
    described = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"],
                               capture_output=True, text=True)
    return described.stdout.strip() if described.returncode == 0 else "a tree outside git"


def flow_make(work, *targets, log=None):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise RuntimeError("FLOW_HOME does not hold the ORFS flow")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}", *targets]
    if log is None:
        return subprocess.run(command, capture_output=True, text=True, check=True).stdout
    with open(log, "w") as output:
        run = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        raise RuntimeError(f"flow ended with exit {run.returncode}; see {log}")
    return None


def library_files(work, variable):
    printed = flow_make(work, f"print-{variable}")
    match = re.search(rf"^{variable}: (.+)$", printed, re.M)
    if not match or not match.group(1).split():
        raise RuntimeError(f"the flow gives no {variable}")
    return match.group(1).split()


def time_corner(work, results, corner, libraries):
    folder = work / "timing" / corner
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ,
               TIMING_LIB_FILES=" ".join(libraries),
               TIMING_ODB=str(results / "6_final.odb"),
               TIMING_SPEF=str(results / "6_final.spef"),
               TIMING_SDC=str(SDC),
               TIMING_REPORT_DIR=str(folder))
    for name in ("TIMING_ODB", "TIMING_SPEF"):
        if not Path(env[name]).is_file():
            raise RuntimeError(f"the flow wrote no {env[name]}")
    report = folder / "timing.rpt"
    with open(report, "w") as output:
        run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(CORNER_TCL)],
                             stdout=output, stderr=subprocess.STDOUT, env=env, timeout=600)
    if run.returncode != 0:
        raise RuntimeError(f"timing at {corner} ended with exit {run.returncode}; see {report}")
    return corner_figures(report.read_text())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reuse", action="store_true", help="time the routed design of an earlier run in the same folder")
    args = parser.parse_args()

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    (work / "commit.txt").write_text(commit() + "\n")
    if not args.reuse:
        # Clear a folder used before, or make would skip the steps it already holds.
        for folder in ("logs", "objects", "reports", "results", "timing"):
            shutil.rmtree(work / folder, ignore_errors=True)
        flow_make(work, log=work / "flow.log")
    flow_cpu = cpu_seconds()
    flow_wall = time.monotonic() - start

    base = Path("asap7") / DESIGN / "base"
    results = work / "results" / base
    route_log = work / "logs" / base / "5_2_route.log"
    if not route_log.is_file():
        raise RuntimeError(f"the flow wrote no {route_log}")
    violations = route_violations(route_log.read_text())

    figures = {corner: time_corner(work, results, corner, library_files(work, variable))
               for corner, variable in CORNERS.items()}

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[corner]['hold']:.4f}")
    print(f"derate_pct = {min(figures[corner]['derate'] for corner in CORNERS):.2f}")
    print(f"cells = {figures['slow']['cells']}")
    print(f"area_um2 = {figures['slow']['area']:.1f}")
    print(f"utilisation_pct = {figures['slow']['utilisation']:.1f}")
    print(f"flow_cpu_s = {flow_cpu:.1f}")
    print(f"flow_wall_s = {flow_wall:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"wall_s = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # noqa: BLE001
        print(f"flow bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
