"""Post-processing command tests"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fluxsd import waves
from test_decode import first_order_bits, stream
from test_margin import FREQUENCY, exact, two_pole
from test_settle import integrator
from test_startup import startup_waves

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
PERIOD = 390.625e-9


def post(folder, *arguments, vdd="1.8"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd, SIGNOFF_TEMP="27", SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, "-m", "fluxsd.post", *arguments], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    print(f"post {' '.join(arguments)}: exit {result.returncode}\n{result.stdout}{result.stderr}", end="")
    return result


def figures(result):
    assert result.returncode == 0
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_convert(tmp_path):
    time, clk, bit = stream(first_order_bits(0.25, 400))

    # triangle of supply current peaking at 100 uA in every cycle
    current = -100e-6 * (1 - np.abs(2 * (time % PERIOD) / PERIOD - 1))
    waves.write(tmp_path / "convert.txt", {"time": time, "v(clk)": clk, "v(vdd)": np.full_like(time, 1.8),
                                           "v(bit)": bit, "i(vdd)": current})
    values = figures(post(tmp_path, "convert"))
    assert set(values) == {"dc_error_pct", "decoded", "power_uw", "cycles"}
    assert values["cycles"] == 400
    assert values["decoded"] == pytest.approx(0.25, abs=2e-3)
    assert abs(values["dc_error_pct"]) < 0.1
    assert values["power_uw"] == pytest.approx(90, rel=1e-3)

    # a wrong target shows up as an error of half the difference
    values = figures(post(tmp_path, "convert", "--target", "0.5"))
    assert values["dc_error_pct"] == pytest.approx(-12.5, abs=0.1)


def test_settle(tmp_path):
    time, clk, positive, negative = integrator([(0.2, 10e-9)] * 8)
    waves.write(tmp_path / "settle.txt", {"time": time, "v(clk)": clk, "v(x1p)": positive, "v(x1n)": negative})
    values = figures(post(tmp_path, "settle"))
    assert values["settle_ns"] == pytest.approx(math.log(1000) * 10, rel=0.01)


def test_stability(tmp_path):
    poles = {"ota1": 20e6, "ota2": 5e6, "cmfb1": 40e6, "cmfb2": 10e6}
    columns = {"frequency": FREQUENCY}
    for loop, second in poles.items():
        columns[f"re_{loop}"], columns[f"im_{loop}"] = two_pole(1000, 10e3, second)
    columns["s2_hold"] = np.full_like(FREQUENCY, 2e-12)
    waves.write(tmp_path / "stability.txt", columns)
    values = figures(post(tmp_path, "stability"))
    for loop, second in poles.items():
        unity, phase_margin = exact(1000, 10e3, second)
        assert values[f"{loop}_pm_deg"] == pytest.approx(phase_margin, abs=0.5)
        assert values[f"{loop}_ugf_mhz"] == pytest.approx(unity / 1e6, rel=0.02)
        assert values[f"{loop}_dc_gain_db"] == pytest.approx(60, abs=0.1)


def test_stability_one_loop_fails(tmp_path):
    columns = {"frequency": FREQUENCY}
    for loop in ("ota1", "ota2", "cmfb1", "cmfb2"):
        columns[f"re_{loop}"], columns[f"im_{loop}"] = two_pole(1000 if loop != "cmfb2" else 0.5, 10e3, 20e6)
    columns["s2_hold"] = np.zeros_like(FREQUENCY)
    waves.write(tmp_path / "stability.txt", columns)
    result = post(tmp_path, "stability")
    assert result.returncode != 0
    assert "cmfb2" in result.stderr
    assert "cmfb2_pm_deg" not in result.stdout


@pytest.mark.parametrize("hold", [5e-9, None])
def test_stability_refuses_a_held_operating_point(tmp_path, hold):
    print("post: stability with OTA2's outputs held by the bench, or no hold column")
    columns = {"frequency": FREQUENCY}
    for loop in ("ota1", "ota2", "cmfb1", "cmfb2"):
        columns[f"re_{loop}"], columns[f"im_{loop}"] = two_pole(1000, 10e3, 20e6)
    if hold is not None:
        columns["s2_hold"] = np.full_like(FREQUENCY, hold)
    waves.write(tmp_path / "stability.txt", columns)
    result = post(tmp_path, "stability")
    assert result.returncode != 0
    assert "ota1_pm_deg" not in result.stdout


def test_startup(tmp_path):
    waves.write(tmp_path / "startup.txt", startup_waves(11, 17))
    values = figures(post(tmp_path, "startup"))
    assert values["ready_cycles"] == 17
    assert values["summing_ready_cycles"] == 30
    assert figures(post(tmp_path, "startup", "--reference", "0.5"))["ready_cycles"] == 17


@pytest.mark.parametrize("folder, command, message", [
    ("garbled", "convert", "not a number"),
    ("no_column", "settle", "no column 'v(x1n)'"),
    ("complex", "stability", "complex vector"),
    ("empty", "startup", "fewer than two data rows"),
    ("garbled", "startup", "file not found"),
])
def test_bad_input_fails(folder, command, message):
    result = post(CASES / folder, command)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


def test_missing_run_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "fluxsd.post", "settle"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
