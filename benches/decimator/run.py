#!/usr/bin/env python3
"""Decimator cocotb bench"""

import json
import os
import shutil
import subprocess
import sys
import threading
import xml.etree.ElementTree as ElementTree
from pathlib import Path

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parents[1]
SOURCES = [ROOT / "rtl" / "decimator.sv", ROOT / "model" / "fluxsd_model.sv", BENCH / "decimator_top.sv"]
TOP = "decimator_top"

# nominal values at the typical corner, for a run without block simulations
PARAMETERS = {
    "a1": 0.2,
    "c": 0.5,
    "d": 0.1,
    "pole1": 0.999,
    "pole2": 0.999,
    "vref": 0.5,
    "offset": 0,
    "gain_error": 0,
    "ofs_step_pos": 0.5e-3,
    "ofs_step_neg": -0.5e-3,
    "gain_step_pos": 0.0011,
    "gain_step_neg": -0.0011,
    "tau1": 6e-9,
    "slew1": 5e7,
    "active1": 1.9e-7,
    "comp_offset": 0,
    "noise": 1e-5,
    "seed": 1,
}


def fail(message):
    print(f"decimator: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def tail(path, lines=30):
    if path.exists():
        print("".join(path.read_text(errors="replace").splitlines(keepends=True)[-lines:]), file=sys.stderr)


def simulate(runner, arguments, errors):
    try:
        runner.test(**arguments)
    except (RuntimeError, SystemExit) as error:
        errors.append(error)


def show_progress(results, shown):
    if not results.exists():
        return shown
    lines = [line for line in results.read_text().splitlines(keepends=True) if line.endswith("\n")]
    for line in lines[shown:]:
        print(json.loads(line)["progress"], flush=True)
    return len(lines)


def write_parameters(path):
    with open(path, "w") as out:
        out.write("# bench default: nominal values at the typical corner, not from block simulations\n")
        for name, value in PARAMETERS.items():
            out.write(f"{name} {value}\n")


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decimator").resolve()
    out.mkdir(parents=True, exist_ok=True)

    # check the tools and sources
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    for source in SOURCES:
        if not source.exists():
            fail(f"{source.relative_to(ROOT)} is missing")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        fail("cocotb is not installed in this interpreter")

    # make the project and the cases importable inside the simulator
    sys.path[:0] = [str(ROOT), str(BENCH)]
    parameters = out / "model_params.txt"
    write_parameters(parameters)
    results = out / "cases.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")

    # compile from cold
    version = subprocess.run(["iverilog", "-V"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(f"decimator: compiling with {version.stdout.splitlines()[0] if version.stdout else 'iverilog'}",
          flush=True)
    build_log = out / "build.log"
    try:
        runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=out / "sim_build", always=True,
                     timescale=("1ns", "1ps"), log_file=build_log)
    except (RuntimeError, SystemExit) as error:
        tail(build_log)
        fail(f"compile failed ({error})")

    # run every case in one simulation, showing each case as it finishes
    print("decimator: simulating", flush=True)
    report = out / "results.xml"
    simulation_log = out / "simulation.log"
    arguments = dict(test_module="decimator_cases", hdl_toplevel=TOP, build_dir=out / "sim_build", test_dir=out,
                     plusargs=[f"+params={parameters}"], results_xml=str(report), log_file=simulation_log,
                     extra_env={"DECIMATOR_RESULTS": str(results), "COCOTB_ANSI_OUTPUT": "0",
                                "PYTHONPYCACHEPREFIX": str(out / "pycache")})
    errors = []
    thread = threading.Thread(target=simulate, args=(runner, arguments, errors), daemon=True)
    thread.start()
    shown = 0
    while thread.is_alive():
        thread.join(0.5)
        shown = show_progress(results, shown)
    if errors:
        tail(simulation_log)
        fail(f"simulation failed ({errors[0]}), see {simulation_log}")

    # every case must have left its record
    if not report.exists():
        fail(f"no results from the simulation in {report}")
    cases = [case.get("name") for case in ElementTree.parse(report).iter("testcase")]
    records = [json.loads(line) for line in results.read_text().splitlines()] if results.exists() else []
    if not cases:
        fail("the simulation ran no cases")
    if len(records) != len(cases):
        tail(simulation_log)
        fail(f"{len(cases)} cases ran and {len(records)} finished, so a case crashed, see {simulation_log}")
    for record in records:
        if record["words"] == 0:
            fail(f"case {record['case']} gave no words")

    failures = sum(record["failures"] for record in records)
    words = sum(record["words"] for record in records)
    print(f"decimator: {len(records)} cases, {words} words, simulation log in {simulation_log}", flush=True)
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
