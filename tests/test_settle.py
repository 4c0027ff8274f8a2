"""Settling measurement tests"""

import math

import numpy as np
import pytest

from fluxsd import settle, waves

PERIOD = 390.625e-9
VDD = 1.8
STEP = 0.1e-9


def clock(time, edge=1e-9):
    phase = time % PERIOD
    return np.interp(phase, [0, edge, PERIOD / 2, PERIOD / 2 + edge, PERIOD], [0, VDD, VDD, 0, 0])


def integrator(phases):
    # every active phase starts at the falling 50% point and settles from zero to its target,
    # then the outputs are pulled together 5 ns after the rising edge
    time = np.arange(0, (len(phases) + 0.25) * PERIOD, STEP)
    difference = np.zeros_like(time)
    for cycle, (target, tau) in enumerate(phases):
        start = cycle * PERIOD + PERIOD / 2 + 0.5e-9
        active = (time >= start) & (time < (cycle + 1) * PERIOD + 5e-9)
        difference[active] = target * (1 - np.exp(-(time[active] - start) / tau))
    return time, clock(time), 0.5 + difference / 2, 0.5 - difference / 2


def measure(phases, **options):
    time, clk, positive, negative = integrator(phases)
    return settle.worst_settling(time, clk, VDD / 2, positive, negative, **options)


def test_exponential():
    tau = 10e-9
    duration, _, step = measure([(0.2, tau)] * 8)
    print(f"settling {duration * 1e9:.2f} ns, expected {math.log(1000) * tau * 1e9:.2f} ns")
    assert duration == pytest.approx(math.log(1000) * tau, rel=0.01)
    assert step == pytest.approx(0.2, rel=0.01)


def test_negative_step_and_tolerance():
    tau = 12e-9
    duration, _, step = measure([(-0.3, tau)] * 6, tolerance=0.01)
    assert step < 0
    assert duration == pytest.approx(math.log(100) * tau, rel=0.01)


@pytest.mark.parametrize("order", ["slow last", "slow first"])
def test_worst_phase(order):
    fast, slow = (0.2, 8e-9), (0.15, 16e-9)
    phases = [fast] * 5 + ([fast, slow] if order == "slow last" else [slow, fast]) + [fast]
    duration, start, _ = measure(phases)
    print(f"{order}: worst {duration * 1e9:.2f} ns at {start * 1e9:.1f} ns")
    assert duration == pytest.approx(math.log(1000) * 16e-9, rel=0.01)
    assert start == pytest.approx((phases.index(slow) + 0.5) * PERIOD + 0.5e-9, abs=0.2e-9)


def test_skipped_cycles():
    phases = [(0.2, 18e-9)] * 4 + [(0.2, 10e-9)] * 4
    assert measure(phases)[0] == pytest.approx(math.log(1000) * 10e-9, rel=0.01)
    assert measure(phases, skip=0)[0] == pytest.approx(math.log(1000) * 18e-9, rel=0.01)


def test_small_steps_ignored():
    phases = [(0.2, 10e-9)] * 5 + [(0.002, 30e-9)] * 3
    assert measure(phases)[0] == pytest.approx(math.log(1000) * 10e-9, rel=0.01)
    with pytest.raises(waves.MeasureError, match="step"):
        measure([(0.002, 10e-9)] * 8)


def test_too_few_phases_fails():
    with pytest.raises(waves.MeasureError, match="skipped"):
        measure([(0.2, 10e-9)] * 4)


@pytest.mark.parametrize("order", ["large last", "large first"])
def test_largest_step_is_timed(order):
    small, large = (0.05, 20e-9), (0.3, 11e-9)
    phases = [small] * 5 + ([small, large] if order == "large last" else [large, small]) + [small]
    time, clk, positive, negative = integrator(phases)
    duration, start, step = settle.largest_step_settling(time, clk, VDD / 2, positive, negative)
    print(f"{order}: largest step {step * 1e3:.0f} mV settles in {duration * 1e9:.2f} ns")
    assert step == pytest.approx(0.3, rel=0.01)
    assert duration == pytest.approx(math.log(1000) * 11e-9, rel=0.01)
    assert start == pytest.approx((phases.index(large) + 0.5) * PERIOD + 0.5e-9, abs=0.2e-9)


def test_largest_negative_step():
    phases = [(0.1, 10e-9)] * 6 + [(-0.25, 14e-9)] + [(0.1, 10e-9)]
    time, clk, positive, negative = integrator(phases)
    duration, _, step = settle.largest_step_settling(time, clk, VDD / 2, positive, negative)
    assert step == pytest.approx(-0.25, rel=0.01)
    assert duration == pytest.approx(math.log(1000) * 14e-9, rel=0.01)


def test_largest_step_too_few_phases_fails():
    time, clk, positive, negative = integrator([(0.2, 10e-9)] * 3)
    with pytest.raises(waves.MeasureError, match="skipped"):
        settle.largest_step_settling(time, clk, VDD / 2, positive, negative)


@pytest.mark.parametrize("sign", [1, -1])
def test_wrong_way_kick_and_range(sign):
    # a kick of 80 mV against a 200 mV step decays in 5 ns, then the output settles
    time = np.arange(0, 200e-9, STEP)
    difference = sign * (0.2 * (1 - np.exp(-time / 20e-9)) - 0.28 * (1 - np.exp(-time / 1e-9)) * np.exp(-time / 5e-9))
    positive, negative = 0.5 + difference / 2, 0.5 - difference / 2
    excursion, lowest, highest = settle.phase_extremes(time, positive, negative, 0.0, time[-1])
    kick = np.min(sign * difference)
    print(f"sign {sign}: excursion {excursion * 1e3:.1f} mV, outputs {lowest:.3f} to {highest:.3f} V")
    assert excursion == pytest.approx(kick, rel=1e-6)
    assert -0.15 < excursion < -0.05
    assert lowest == pytest.approx(0.5 - np.max(np.abs(difference)) / 2, abs=1e-6)
    assert highest == pytest.approx(0.5 + np.max(np.abs(difference)) / 2, abs=1e-6)


def test_no_wrong_way_kick():
    time = np.arange(0, 200e-9, STEP)
    difference = 0.2 * (1 - np.exp(-time / 20e-9))
    excursion, lowest, highest = settle.phase_extremes(time, 0.5 + difference / 2, 0.5 - difference / 2, 0.0, time[-1])
    assert excursion == 0.0
    assert highest == pytest.approx(0.5 + difference[-1] / 2, abs=1e-6)
