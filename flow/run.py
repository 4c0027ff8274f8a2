#!/usr/bin/env python3
"""Decimator through the stock OpenROAD flow"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
DESIGN = Path("sky130hd") / "decimator" / "base"


class FlowError(Exception):
    pass


def progress(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return value


def execute(command, log, env, cwd):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    errors = [line for line in log.read_text(errors="replace").splitlines() if line.startswith("[ERROR")]
    if errors:
        raise FlowError(f"{log}: {errors[0]}")


def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path} was not written")
    return path.read_text(errors="replace")


def route_violations(work):
    log = work / "logs" / DESIGN / "5_2_route.log"
    counts = re.findall(r"Number of violations = (\d+)", read_text(log))
    if not counts:
        raise FlowError(f"{log}: no violation count from the detailed router")
    return int(counts[-1])


def worst_slack(path, side):
    found = re.findall(rf"^worst slack {side} (\S+)\s*$", read_text(path), re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{path}: no worst {side} slack")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"{path}: worst {side} slack {found[0]!r} is not a number") from None
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{path}: worst {side} slack is {found[0]}, so no path was timed")
    return value


def derate_pct(path):
    # read every global derate back, cell and net, early and late
    factors = {}
    for line in read_text(path).splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        kinds = [word for word in words if word in ("-cell_delay", "-net_delay", "-cell_check")]
        sides = [word for word in words if word in ("-early", "-late")]
        if len(sides) != 1 or len(kinds) > 1 or not re.fullmatch(r"\d+(\.\d*)?", words[-1]):
            raise FlowError(f"{path}: unexpected derate line {line!r}")

        # a line that names no kind sets cell and net delays alike
        for kind in kinds or ["-cell_delay", "-net_delay"]:
            factors.setdefault((kind, sides[0]), []).append(float(words[-1]))
    needed = [(kind, side) for kind in ("-cell_delay", "-net_delay") for side in ("-early", "-late")]
    missing = [" ".join(key) for key in needed if key not in factors]
    if missing:
        raise FlowError(f"{path}: no derate for {', '.join(missing)}")

    # take the smallest margin of any of them
    margins = [(1 - value) if side == "-early" else (value - 1)
               for (kind, side), values in factors.items() for value in values]
    return round(100 * min(margins), 6)


def check_annotation(reports):
    summary = read_text(reports / "annotation.rpt")
    partial = re.search(r"^Found (\d+) partially unannotated drivers", summary, re.MULTILINE)
    loaded = re.search(r"^loaded drivers without parasitics: (\d+)$", read_text(reports / "unannotated_loads.rpt"),
                       re.MULTILINE)
    if not partial or not loaded:
        raise FlowError(f"{reports}: no count of drivers without parasitics")
    if int(partial.group(1)) or int(loaded.group(1)):
        raise FlowError(f"{reports}: {partial.group(1)} drivers are partly extracted, and {loaded.group(1)} "
                        "with a load are not extracted at all")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    flow_home = Path(setting("FLOW_HOME"))
    library = Path(setting("PDK_ROOT")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    for path in [ROOT / "rtl" / "decimator.sv", flow_home / "Makefile"] + [library / name for name in CORNERS.values()]:
        if not path.is_file():
            raise FlowError(f"{path} not found")

    # start cold
    for folder in ["logs", "objects", "reports", "results", "timing"]:
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PROJECT_DIR=str(ROOT))

    # run the stock flow to the routed and extracted block
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
            f"WORK_HOME={work}", "NUM_CORES=1"]
    for stage in STAGES:
        progress(stage)
        execute(make + [stage], work / f"make_{stage}.log", env, work)
    violations = route_violations(work)
    progress(f"detailed route left {violations} violations")

    # time the routed block with one corner loaded at a time
    figures = {"route_violations": violations}
    derates = []
    for corner, liberty in CORNERS.items():
        progress(f"timing at the {corner} corner")
        reports = work / "timing" / corner
        reports.mkdir(parents=True)
        timing_env = dict(env, TIMING_LIBERTY=str(library / liberty), TIMING_RESULTS=str(work / "results" / DESIGN),
                          TIMING_SDC=str(ROOT / "flow" / "constraint.sdc"), TIMING_REPORTS=str(reports))
        execute(["openroad", "-no_init", "-threads", "1", "-exit", str(ROOT / "flow" / "timing.tcl")],
                reports / "openroad.log", timing_env, reports)
        check_annotation(reports)
        unchecked = read_text(reports / "check_setup.rpt").strip()
        if unchecked:
            raise FlowError(f"{reports / 'check_setup.rpt'}: {unchecked.splitlines()[0]}")
        derates.append(derate_pct(reports / "applied.sdc"))
        figures[f"setup_slack_{corner}_ns"] = worst_slack(reports / "setup_slack.rpt", "max")
        figures[f"hold_slack_{corner}_ns"] = worst_slack(reports / "hold_slack.rpt", "min")

    figures["derate_pct"] = min(derates)
    for name in ["route_violations", "derate_pct", "setup_slack_slow_ns", "hold_slack_slow_ns",
                 "setup_slack_fast_ns", "hold_slack_fast_ns"]:
        print(f"{name} = {figures[name]:g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)
