#!/usr/bin/env python3
"""Decimator reset test"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parents[1]
# the testbench goes first so that its timescale also covers the decimator
SOURCES = [BENCH / "reset_tb.sv", ROOT / "rtl" / "decimator.sv"]


def fail(message):
    print(f"decimator reset: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def run(command, log):
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        print(result.stdout[-3000:], file=sys.stderr)
        fail(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decimator_reset").resolve()
    out.mkdir(parents=True, exist_ok=True)

    # check the tools and sources
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    for source in SOURCES:
        if not source.exists():
            fail(f"{source.relative_to(ROOT)} is missing")

    # compile and simulate
    version = subprocess.run(["iverilog", "-V"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(f"decimator reset: compiling with {version.stdout.splitlines()[0] if version.stdout else 'iverilog'}",
          flush=True)
    image = out / "reset_tb.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb"] + [str(source) for source in SOURCES],
        out / "compile.log")
    print("decimator reset: simulating", flush=True)
    output = run(["vvp", "-n", str(image)], out / "simulate.log")

    # read the count
    for line in output.splitlines():
        if line.startswith("reset_tb: ") and "unknown" not in line:
            print(f"decimator reset: {line[len('reset_tb: '):]}", flush=True)
    counts = re.findall(r"^reset_tb: unknown (\d+)$", output, re.MULTILINE)
    if len(counts) != 1 or "reset_tb: sampled " not in output:
        fail(f"no count of unknown outputs in the simulation output, see {out / 'simulate.log'}")
    print(f"unknown_outputs = {counts[0]}")


if __name__ == "__main__":
    main()
