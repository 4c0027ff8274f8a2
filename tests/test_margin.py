"""Phase margin tests"""

import math

import numpy as np
import pytest

from fluxsd import margin, waves

FREQUENCY = np.logspace(0, 10, 401)


def two_pole(gain, first, second, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    loop = gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))
    return loop.real, loop.imag


def exact(gain, first, second):
    # solve |T| = 1 as a quadratic in the squared unity frequency
    a, b = 1 / first ** 2, 1 / second ** 2
    x = (-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - gain ** 2))) / (2 * a * b)
    unity = math.sqrt(x)
    return unity, 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


@pytest.mark.parametrize("second", [20e6, 5e6])
def test_two_pole(second):
    gain, first = 1000, 10e3
    phase_margin, unity = margin.worst_margin(FREQUENCY, *two_pole(gain, first, second))
    expected_unity, expected_margin = exact(gain, first, second)
    print(f"margin {phase_margin:.2f} deg at {unity / 1e6:.3f} MHz, "
          f"expected {expected_margin:.2f} deg at {expected_unity / 1e6:.3f} MHz")
    assert phase_margin == pytest.approx(expected_margin, abs=0.5)
    assert unity == pytest.approx(expected_unity, rel=0.02)


def test_phase_unwrapped_beyond_180():
    # a third pole takes the phase past -180 deg, so the margin goes negative
    s = 2j * np.pi * FREQUENCY
    loop = 1e4 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e5)) * (1 + s / (2 * np.pi * 2e5)))
    phase_margin, _ = margin.worst_margin(FREQUENCY, loop.real, loop.imag)
    print(f"unstable loop margin {phase_margin:.1f} deg")
    assert phase_margin < -30


def three_crossings(first_margin, third_margin):
    # |T| crosses 1 at 1 MHz, 100 MHz and 631 MHz, with the phase set at each crossing
    anchors = [0, 6, 7, 8, 8.5, 8.8, 10]
    magnitude = 10 ** np.interp(np.log10(FREQUENCY), anchors, [3, 0, -0.5, 0, 0.5, 0, -2])
    phase = np.interp(np.log10(FREQUENCY), anchors, [0, first_margin - 180, -100, -100, -100, third_margin - 180, -170])
    loop = magnitude * np.exp(1j * np.radians(phase))
    return loop.real, loop.imag


@pytest.mark.parametrize("first_margin, third_margin, worst_frequency", [(30, 60, 1e6), (60, 30, 10 ** 8.8)])
def test_worst_crossing(first_margin, third_margin, worst_frequency):
    crossings = margin.unity_crossings(FREQUENCY, *three_crossings(first_margin, third_margin))
    assert len(crossings) == 3
    phase_margin, unity = margin.worst_margin(FREQUENCY, *three_crossings(first_margin, third_margin))
    print(f"worst {phase_margin:.2f} deg at {unity:.4g} Hz")
    assert phase_margin == pytest.approx(30, abs=0.01)
    assert unity == pytest.approx(worst_frequency, rel=1e-3)


def test_inverted_loop_fails():
    real, imaginary = two_pole(1000, 10e3, 20e6)
    with pytest.raises(waves.MeasureError, match="sign"):
        margin.worst_margin(FREQUENCY, -real, -imaginary)


def test_low_gain_fails():
    with pytest.raises(waves.MeasureError, match="below 1"):
        margin.worst_margin(FREQUENCY, *two_pole(0.5, 10e3, 20e6))


def test_no_crossing_fails():
    frequency = np.logspace(0, 4, 41)
    with pytest.raises(waves.MeasureError, match="never crosses"):
        margin.worst_margin(frequency, *two_pole(1000, 10e3, 20e6, frequency))


@pytest.mark.parametrize("lead, expected", [(170, -10), (190, 10)])
def test_margin_folded_into_half_turn(lead, expected):
    # a phase that climbs to +170 deg at the crossing is -10 deg of margin, not 350
    frequency = np.logspace(3, 9, 301)
    magnitude = 10 ** np.interp(np.log10(frequency), [3, 6, 9], [2, 0, -2])
    phase = np.radians(np.interp(np.log10(frequency), [3, 4, 5.5, 9], [0, 0, lead, lead]))
    loop = magnitude * np.exp(1j * phase)
    phase_margin, unity = margin.worst_margin(frequency, loop.real, loop.imag)
    print(f"phase {lead} deg at the crossing: margin {phase_margin:.1f} deg")
    assert unity == pytest.approx(1e6, rel=0.02)
    assert phase_margin == pytest.approx(expected, abs=1)
