#!/usr/bin/env python3
"""Stock OpenROAD flow on kenthal_cal, with its slacks and routing violations"""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "kenthal_cal"
PLATFORM_LIB = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / PLATFORM / "lib"
SLOW_LIB = PLATFORM_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib"
FAST_LIB = PLATFORM_LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib"
NOT_LOGIC = ("sg13g2_fill_", "sg13g2_decap_", "sg13g2_antenna", "TAP")


class FlowError(RuntimeError):
    """A flow step that failed or left no result to read."""


def worst_slack(text, kind):
    """The worst slack of one kind (max for setup, min for hold) that OpenSTA reported."""
    found = re.findall(rf"^worst slack {kind} (-?[0-9.]+(?:e-?[0-9]+)?)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{len(found)} worst {kind} slacks in the STA log")
    return float(found[0])


def route_violations(metrics):
    """Violations left after detailed routing, from the route step's metrics."""
    data = json.loads(metrics)
    if "detailedroute__route__drc_errors" not in data:
        raise FlowError("the route metrics hold no violation count")
    count = data["detailedroute__route__drc_errors"]
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"violation count {count!r} is not a count")
    return count


def synthesis_cells(report):
    """Cell count of the synthesised netlist from Yosys' statistics."""
    found = re.findall(r"^\s*(\d+)\s+[0-9.E+-]+\s+cells\s*$", report, re.MULTILINE)
    if not found:
        found = re.findall(r"^\s*Number of cells:\s*(\d+)\s*$", report, re.MULTILINE)
    if not found:
        raise FlowError("the synthesis report holds no cell count")
    return int(found[-1])


def layout_cells(netlist):
    """Cells of the routed netlist, fill, decap, antenna and tap cells aside."""
    names = re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\(", netlist, re.MULTILINE)
    if not names:
        raise FlowError("the routed netlist holds no cell")
    return sum(1 for name in names if not name.startswith(NOT_LOGIC))


def run(command, log, environment):
    print(f"running {' '.join(command[:4])} ...", flush=True)
    with open(log, "w") as output:
        finished = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment, cwd=ROOT)
    if finished.returncode != 0:
        tail = Path(log).read_text()[-3000:]
        raise FlowError(f"{command[0]} exited with {finished.returncode}, see {log}\n{tail}")


def main():
    started = time.time()
    cores = os.environ.get("FLOW_CORES", "1")
    environment = dict(os.environ, WORK_HOME=str(WORK), NUM_CORES=cores)
    flow_home = Path(environment.get("FLOW_HOME", "/opt/orfs/flow"))

    # fresh work folder
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # flow to the routed and finished layout
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}", "finish"]
    run(make, WORK / "make.log", environment)
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    print(f"flow finished after {time.time() - started:.0f} s", flush=True)

    # timing at each corner in a session of its own
    slacks = {}
    for corner, lib in (("slow", SLOW_LIB), ("fast", FAST_LIB)):
        log = WORK / f"sta_{corner}.log"
        sta_environment = dict(environment, RESULTS_DIR=str(results), STA_LIB_FILES=str(lib))
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "sta.tcl")], log, sta_environment)
        slacks[corner] = log.read_text()
    setup = worst_slack(slacks["slow"], "max")
    hold = worst_slack(slacks["fast"], "min")

    # routing and size
    violations = route_violations((logs / "5_2_route.json").read_text())
    cells = synthesis_cells((reports / "synth_stat.txt").read_text())
    placed = layout_cells((results / "6_final.v").read_text())

    cpu = sum(os.times()[:4])
    print(f"flow took {time.time() - started:.0f} s and {cpu / 60:.1f} CPU-minutes")
    print(f"synth_cells = {cells}")
    print(f"layout_cells = {placed}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
