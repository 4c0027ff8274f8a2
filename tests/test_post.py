"""Post-processing command tests"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fluxsd import waves
from test_decode import clock, first_order_bits, stream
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


HOLD_PATTERN = "PNNPPnnpp"


def hold_record(folder, step, pattern=HOLD_PATTERN, flips=(), delay=3e-9, wrong=()):
    """A hold record: each decision lands `delay` after its falling edge, and each (cycle, time)
    in flips inverts the held bit that long after the next rising edge."""
    time = np.arange(0, len(pattern) * PERIOD + 60e-9, 0.1e-9)
    clk = clock(time)
    bit = np.zeros_like(time)
    for index, sign in enumerate(pattern):
        high = (sign in "Pp") != (index in wrong)
        bit[time >= PERIOD / 2 + index * PERIOD + delay] = 1.8 if high else 0.0
    for index, after in flips:
        start = (index + 1) * PERIOD + after
        stop = PERIOD / 2 + (index + 1) * PERIOD + delay
        chosen = (time >= start) & (time < stop)
        bit[chosen] = 1.8 - bit[chosen]
    waves.write(folder / f"hold_{step}.txt", {"time": time, "v(clk)": clk, "v(vdd)": np.full_like(time, 1.8),
                                              "v(bit)": bit})


def test_hold_clean(tmp_path):
    hold_record(tmp_path, "fine")
    hold_record(tmp_path, "conversion")
    values = figures(post(tmp_path, "hold", "--expect", HOLD_PATTERN))
    # decisions land 3 ns after the falling edge starts, 2.5 ns after its half-supply point
    assert values == pytest.approx({"upsets": 0, "decision_ns": 2.5, "wrong_large": 0, "wrong_small": 0,
                                    "upsets_conversion": 0, "window_misses_conversion": 0, "decision_ns_conversion": 2.5,
                                    "wrong_large_conversion": 0, "wrong_small_conversion": 0, "decisions": 9}, abs=0.1)


def test_hold_counts_each_step_apart(tmp_path):
    # an upset 8 ns after a rising edge, in the conversion step's record only
    hold_record(tmp_path, "fine")
    hold_record(tmp_path, "conversion", flips=[(2, 8e-9)])
    values = figures(post(tmp_path, "hold", "--expect", HOLD_PATTERN))
    assert values["upsets"] == 0
    assert values["upsets_conversion"] == 1

    # and the other way round, two of them
    hold_record(tmp_path, "fine", flips=[(0, 8e-9), (5, 30e-9)])
    hold_record(tmp_path, "conversion")
    values = figures(post(tmp_path, "hold", "--expect", HOLD_PATTERN))
    assert values["upsets"] == 2
    assert values["upsets_conversion"] == 0


@pytest.mark.parametrize("delay, misses", [(9e-9, 0), (12e-9, 5)])
def test_hold_window_after_the_falling_edge(tmp_path, delay, misses):
    # the pattern changes the bit at five of its nine decisions
    hold_record(tmp_path, "fine", delay=delay)
    hold_record(tmp_path, "conversion", delay=delay)
    values = figures(post(tmp_path, "hold", "--expect", HOLD_PATTERN))
    assert values["upsets"] == misses
    assert values["decision_ns"] == pytest.approx(delay * 1e9 - 0.5, abs=0.1)

    # late decisions at the conversion's step are no change of the held bit
    assert values["upsets_conversion"] == 0
    assert values["window_misses_conversion"] == misses


def test_hold_wrong_decisions(tmp_path):
    hold_record(tmp_path, "fine", wrong=(1, 6))
    hold_record(tmp_path, "conversion", wrong=(8,))
    values = figures(post(tmp_path, "hold", "--expect", HOLD_PATTERN))
    assert (values["wrong_large"], values["wrong_small"]) == (1, 1)
    assert (values["wrong_large_conversion"], values["wrong_small_conversion"]) == (0, 1)


def test_hold_fewer_decisions_than_the_pattern(tmp_path):
    hold_record(tmp_path, "fine", pattern=HOLD_PATTERN[:5])
    hold_record(tmp_path, "conversion", pattern=HOLD_PATTERN[:5])
    values = figures(post(tmp_path, "hold", "--expect", HOLD_PATTERN))
    assert values["decisions"] == 5
    assert values["wrong_large"] == 0


@pytest.mark.parametrize("expect, message", [("", "--expect"), ("PNX", "--expect"), ("PNNP", "but --expect gives 4")])
def test_hold_bad_pattern_fails(tmp_path, expect, message):
    hold_record(tmp_path, "fine")
    hold_record(tmp_path, "conversion")
    result = post(tmp_path, "hold", "--expect", expect)
    assert result.returncode != 0
    assert message in result.stderr


def test_hold_missing_step_fails(tmp_path):
    hold_record(tmp_path, "fine")
    result = post(tmp_path, "hold", "--expect", HOLD_PATTERN)
    assert result.returncode != 0
    assert "hold_conversion.txt: file not found" in result.stderr
    assert " = " not in result.stdout
