#!/usr/bin/env python3
# Flicker noise of OTA1's degeneration poly

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from fluxsd import blocks  # noqa: E402

KIT_CELL = "sky130_fd_pr__res_high_po"
FLICKER_CELL = "res_high_po_flicker"
KIT_MODELS = Path("sky130A/libs.tech/combined/continuous/models_resistors.spice")
DEGENERATION = re.compile(rf"(?m)^(xrdeg[12]_\d+\s.*?\s){KIT_CELL}(\s|$)")
DEGENERATION_UNITS = 30

# Hooge parameters: the lowest and highest found for polysilicon, and between them the usual
# mobility-noise value of homogeneous silicon
ALPHA = {"low": 1.26e-6, "middle": 1e-4, "high": 1.45e-3}

# Carriers per area of the body follow from its sheet resistance and an assumed hole mobility.
# The mobility is crystalline silicon's at this resistivity. Grain boundaries lower it in poly,
# which means more carriers for the same sheet resistance and less noise, so kf errs high.
CHARGE = 1.602e-19
SHEET_OHMS = 325.0
HOLE_MOBILITY = 65e-4

FIGURES = ("noise_ota_white_uv", "noise_ota_flicker_uv", "noise_ota_uv", "noise_inband_uv", "sndr_db")


def progress(text):
    print(f"poly_flicker: {text}", file=sys.stderr, flush=True)


def fail(text):
    print(f"poly_flicker: error: {text}", file=sys.stderr)
    sys.exit(1)


def kf_of(alpha):
    """ngspice's kf for a Hooge parameter, with af = 2.

    The kit sets scale=1u, so ngspice divides by the body's W and L in metres and kf is in m2.
    """
    return alpha * CHARGE * HOLE_MOBILITY * SHEET_OHMS


def flicker_cell(kf):
    """The kit's high-resistance poly under a new name, with flicker noise on its body."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set")
    path = Path(root) / KIT_MODELS
    found = re.search(rf"(?ms)^\.subckt\s+{KIT_CELL}\s.*?^\.ends\s+{KIT_CELL}\b", path.read_text())
    if not found:
        fail(f"{path} defines no {KIT_CELL}")
    cell = re.sub(rf"^\.subckt\s+{KIT_CELL}\b", f".subckt {FLICKER_CELL}", found[0])
    cell = re.sub(rf"(?m)^\.ends\s+{KIT_CELL}\b", f".ends {FLICKER_CELL}", cell)

    # add flicker noise to the body alone, not to the heads
    cell, count = re.subn(r"(?m)^(\.model\s+rbody_model\s+r)\s*$", rf"\1 kf={kf:.6g} af=2 ef=1 lf=1 wf=1",
                          cell)
    if count != 1:
        fail(f"{KIT_CELL} in {path} has no single rbody_model line")
    return f"* {KIT_CELL} of {path}, with kf = {kf:.6g}\n{cell}\n"


def ota1_copy(kf):
    """OTA1 with its degeneration units on the flicker cell, which the same file defines."""
    text, count = DEGENERATION.subn(rf"\g<1>{FLICKER_CELL}\g<2>", (ROOT / "spice" / "ota1.spice").read_text())
    if count != DEGENERATION_UNITS:
        fail(f"found {count} degeneration units in spice/ota1.spice, not {DEGENERATION_UNITS}")
    return f"{text.rstrip()}\n\n{flicker_cell(kf)}"


def config_copy(ota1_path):
    """The sign-off configuration with the copy in place of OTA1's schematic."""
    text = (ROOT / "signoff" / "fluxsd.toml").read_text()
    text += f'\n[[cell]]\nname = "ota1"\nschematic = "{ota1_path}"\n'
    try:
        tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        fail(f"the configuration's copy does not read: {error}")
    return text


def prepare(folder, kf):
    """Write the copies for one kf into its folder; return the configuration's path."""
    folder.mkdir(parents=True, exist_ok=True)
    ota1_path = folder / "ota1.spice"
    config_path = folder / "fluxsd.toml"
    ota1_path.write_text(ota1_copy(kf))
    config_path.write_text(config_copy(ota1_path.relative_to(ROOT)))
    return config_path


def simulate(config, corners, runs, cores):
    """Run the model bench on one configuration; return its figures by corner."""
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "model", "--corner", ",".join(corners),
               "--samples", "0", "-j", str(cores), "--out", str(runs.relative_to(ROOT))]
    progress(" ".join(command))
    log = runs.parent / "sim.log"
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)

    # A missed row also exits with 1, which is a result here; a run that gave no value is not.
    lines = log.read_text().splitlines()
    unmeasured = [line for line in lines if "not measured" in line or "gave no value" in line]
    if result.returncode not in (0, 1) or unmeasured:
        fail(f"signoff sim exited with {result.returncode}: {(unmeasured or lines or ['no output'])[-1]}")
    for line in lines:
        if line.startswith("row ") and " missed " in line:
            progress(line)

    # read each corner's figures and check that the copy was simulated
    found = {}
    for corner in corners:
        folder = runs / "spec" / "model" / corner
        command_log = folder / "command.log"
        if not command_log.is_file():
            fail(f"{command_log} is missing")
        values = blocks.figures(command_log.read_text())
        missing = [name for name in FIGURES if name not in values or not math.isfinite(values[name])]
        if missing:
            fail(f"{command_log} has no {', '.join(missing)}")
        netlist = (folder / "cells.spice").read_text()
        if netlist.count(f" {FLICKER_CELL} ") < DEGENERATION_UNITS or f".subckt {FLICKER_CELL}" not in netlist:
            fail(f"the run at {corner} did not simulate the flicker copy of the poly")
        found[corner] = values
    return found


def parser():
    options = argparse.ArgumentParser(
        description="OTA1's in-band noise and SNDR with flicker noise on its degeneration poly")
    options.add_argument("--corner", default="tt,ff_hot", help="corners, with commas between them")
    options.add_argument("--kf", action="append", default=[], metavar="NAME=KF",
                         help="an extra case with this kf in m2 (af = 2), besides the literature's")
    options.add_argument("--out", default="build/poly_flicker", help="folder under build/ for the copies and runs")
    options.add_argument("-j", type=int, default=2, choices=(1, 2, 3), help="corners simulated at once")
    return options


def main():
    options = parser().parse_args()
    out = (ROOT / options.out).resolve()
    if ROOT / "build" not in out.parents:
        fail(f"{options.out} is not under build/")
    corners = [corner for corner in options.corner.split(",") if corner]

    # the literature's range and any extra cases, after a run without flicker
    cases = {"none": 0.0} | {name: kf_of(alpha) for name, alpha in ALPHA.items()}
    for entry in options.kf:
        name, _, value = entry.partition("=")
        try:
            cases[name] = float(value)
        except ValueError:
            fail(f"unreadable --kf {entry!r}")

    # simulate each case at every corner
    results = {}
    for name, kf in cases.items():
        progress(f"case {name}, kf = {kf:.3g} m2")
        config = prepare(out / name, kf)
        results[name] = simulate(config, corners, out / name / "runs", options.j)

    # Table. The added noise is the rise of the in-band power over the case without flicker.
    # The loss leaves the loop's quantization noise out of that budget, so it is an upper bound.
    print(f"{'case':8} {'kf':>9} {'corner':7} {'white':>7} {'flicker':>7} {'OTA1':>7} {'in band':>7} "
          f"{'added':>7} {'loss':>6} {'SNDR':>6}")
    print(f"{'':8} {'(m2)':>9} {'':7} {'(uV)':>7} {'(uV)':>7} {'(uV)':>7} {'(uV)':>7} {'(uV)':>7} {'(dB)':>6} "
          f"{'(dB)':>6}")
    for name, kf in cases.items():
        for corner in corners:
            values, base = results[name][corner], results["none"][corner]
            power, base_power = values["noise_inband_uv"] ** 2, base["noise_inband_uv"] ** 2
            added = math.copysign(math.sqrt(abs(power - base_power)), power - base_power)
            loss = 10 * math.log10(power / base_power)
            print(f"{name:8} {kf:9.3g} {corner:7} {values['noise_ota_white_uv']:7.3f} "
                  f"{values['noise_ota_flicker_uv']:7.3f} {values['noise_ota_uv']:7.3f} "
                  f"{values['noise_inband_uv']:7.3f} {added:7.3f} {loss:6.3f} {values['sndr_db']:6.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
