"""Supply power tests"""

import numpy as np
import pytest

from fluxsd import power, waves

PERIOD = 390.625e-9


def triangle_current(time, peak):
    # source current is negative while the supply delivers
    phase = (time % PERIOD) / PERIOD
    return -peak * (1 - np.abs(2 * phase - 1))


def test_triangle_average():
    time = np.linspace(0, 20 * PERIOD, 20 * 64 + 1)
    edges = np.arange(0, 21) * PERIOD
    current = triangle_current(time, 200e-6)
    voltage = np.full_like(time, 1.8)
    result = power.average_power_uw(time, voltage, current, edges, 16)
    print(f"average power {result:.3f} uW, expected 180 uW")
    assert result == pytest.approx(180.0, rel=1e-6)


def test_window_is_last_cycles():
    time = np.linspace(0, 20 * PERIOD, 20 * 64 + 1)
    edges = np.arange(0, 21) * PERIOD
    current = triangle_current(time, 200e-6)

    # triple the current in the first four cycles, outside the window
    current[time < 4 * PERIOD] *= 3
    result = power.average_power_uw(time, np.full_like(time, 1.8), current, edges, 16)
    assert result == pytest.approx(180.0, rel=1e-6)
    assert power.average_power_uw(time, np.full_like(time, 1.8), current, edges, 20) > 250


def test_window_between_samples():
    # edges fall between samples and the current is constant, so the result is exact
    time = np.linspace(0, 10.3 * PERIOD, 997)
    edges = np.arange(0, 11) * PERIOD + 0.1 * PERIOD
    result = power.average_power_uw(time, np.full_like(time, 1.62), np.full_like(time, -50e-6), edges, 8)
    assert result == pytest.approx(81.0, rel=1e-9)


def test_absorbing_supply_fails():
    time = np.linspace(0, 5 * PERIOD, 501)
    edges = np.arange(0, 6) * PERIOD
    with pytest.raises(waves.MeasureError, match="sign"):
        power.average_power_uw(time, np.full_like(time, 1.8), -triangle_current(time, 1e-4), edges, 4)


def test_too_few_cycles_fails():
    time = np.linspace(0, 5 * PERIOD, 501)
    edges = np.arange(0, 6) * PERIOD
    with pytest.raises(waves.MeasureError, match="needs 257"):
        power.average_power_uw(time, np.full_like(time, 1.8), triangle_current(time, 1e-4), edges, 256)
