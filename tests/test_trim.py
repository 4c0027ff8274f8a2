"""Trim procedure tests"""

import math

import numpy as np
import pytest

from fluxsd import trim
from fluxsd.trim import LEVEL, Steps, TrimError

NOMINAL = Steps(ofs_pos=0.52e-3, ofs_neg=-0.47e-3, gain_pos=1.1e-3, gain_neg=-0.95e-3)


class Device:
    def __init__(self, offset, gain_error, steps=NOMINAL, noise=0.0, seed=1):
        self.offset = offset
        self.gain_error = gain_error
        self.steps = steps
        self.noise = noise
        self.random = np.random.default_rng(seed)
        self.calls = []

    def __call__(self, vin, ofs, gain):
        self.calls.append((vin, ofs, gain))
        offset = self.offset + trim.effect(ofs, self.steps.ofs_pos, self.steps.ofs_neg)
        gain_error = self.gain_error + trim.effect(gain, self.steps.gain_pos, self.steps.gain_neg)
        return (vin + offset) * (1 + gain_error) + self.noise * self.random.standard_normal()


def scaled(steps, factor):
    return Steps(*(factor * value for value in (steps.ofs_pos, steps.ofs_neg, steps.gain_pos, steps.gain_neg)))


def report(result):
    print(f"codes {result.ofs_code:+d} and {result.gain_code:+d}, offset {result.offset_untrimmed * 1e3:+.4f} to "
          f"{result.offset_trimmed * 1e3:+.4f} mV, gain error {result.gain_error_untrimmed * 100:+.4f} to "
          f"{result.gain_error_trimmed * 100:+.4f}%, {len(result.readings)} readings")


# The step of the other sign bit would round each of these codes differently, and four readings
# show that no second code was needed.
@pytest.mark.parametrize("ofs, gain", [(7, -4), (-10, 6), (10, 12), (-13, -15), (31, 0), (0, 15)])
def test_known_codes(ofs, gain):
    offset = -trim.effect(ofs, NOMINAL.ofs_pos, NOMINAL.ofs_neg)
    gain_error = -trim.effect(gain, NOMINAL.gain_pos, NOMINAL.gain_neg)
    device = Device(offset, gain_error)
    result = trim.trim(device, NOMINAL)
    report(result)
    assert (result.ofs_code, result.gain_code) == (ofs, gain)
    assert result.offset_untrimmed == pytest.approx(offset, abs=1e-12)
    assert result.gain_error_untrimmed == pytest.approx(gain_error, abs=1e-12)
    assert result.offset_trimmed == pytest.approx(0, abs=1e-12)
    assert result.gain_error_trimmed == pytest.approx(0, abs=1e-12)
    assert len(result.readings) == 4


def test_readings_and_inputs():
    device = Device(2.2e-3, -0.004)
    result = trim.trim(device, NOMINAL)
    report(result)
    assert device.calls[:2] == [(LEVEL, 0, 0), (-LEVEL, 0, 0)]
    assert LEVEL == pytest.approx(0.125)
    assert device.calls[2:4] == [(LEVEL, -5, 4), (-LEVEL, -5, 4)]
    assert [(reading.vin, reading.ofs, reading.gain) for reading in result.readings] == device.calls
    first = result.readings[0]
    assert first.value == pytest.approx((LEVEL + 2.2e-3) * (1 - 0.004))


def test_rounds_to_nearest():
    # 5.4 and 5.6 steps of offset, 2.4 and 2.6 steps of gain
    low = trim.trim(Device(-5.4 * NOMINAL.ofs_pos, 2.4 * -NOMINAL.gain_neg), NOMINAL)
    high = trim.trim(Device(-5.6 * NOMINAL.ofs_pos, 2.6 * -NOMINAL.gain_neg), NOMINAL)
    report(low)
    report(high)
    assert (low.ofs_code, low.gain_code) == (5, -2)
    assert (high.ofs_code, high.gain_code) == (6, -3)


@pytest.mark.parametrize("factor", [1.3, 0.7])
@pytest.mark.parametrize("offset, gain_error", [
    (9e-3, 0.009), (-9e-3, -0.009), (2.1e-3, -0.003), (-0.3e-3, 0.0007), (0.25e-3, -0.0005), (-0.25e-3, 0.0005),
])
def test_steps_off_nominal(factor, offset, gain_error):
    actual = scaled(NOMINAL, factor)
    device = Device(offset, gain_error, steps=actual)
    result = trim.trim(device, NOMINAL)
    report(result)
    ofs_step = actual.ofs_pos if result.ofs_code >= 0 else -actual.ofs_neg
    gain_step = actual.gain_pos if result.gain_code >= 0 else -actual.gain_neg
    assert abs(result.offset_trimmed) <= ofs_step / 2 + 1e-12
    assert abs(result.gain_error_trimmed) <= gain_step / 2 + 1e-12

    # report the residuals of the returned codes
    assert result.offset_trimmed == pytest.approx(
        offset + trim.effect(result.ofs_code, actual.ofs_pos, actual.ofs_neg), abs=1e-9)
    assert result.gain_error_trimmed == pytest.approx(
        gain_error + trim.effect(result.gain_code, actual.gain_pos, actual.gain_neg), abs=1e-9)


def test_noisy_device():
    device = Device(-6.1e-3, 0.0083, steps=scaled(NOMINAL, 0.8), noise=3e-6, seed=5)
    result = trim.trim(device, NOMINAL)
    report(result)
    assert abs(result.offset_trimmed) < 0.8 * NOMINAL.ofs_pos / 2 + 20e-6
    assert abs(result.gain_error_trimmed) < 0.8 * NOMINAL.gain_pos / 2 + 1e-4


@pytest.mark.parametrize("offset, gain_error", [
    (-16.5e-3, 0.0), (15.0e-3, 0.0), (0.0, -0.0175), (0.0, 0.0155),
])
def test_first_code_out_of_range(offset, gain_error):
    device = Device(offset, gain_error)
    with pytest.raises(TrimError, match="beyond") as error:
        trim.trim(device, NOMINAL)
    print(error.value)
    assert len(device.calls) == 2


def test_second_code_out_of_range():
    # 27 nominal steps reach only 70% of the offset on this device, and 38 are needed
    device = Device(-14e-3, 0.0, steps=scaled(NOMINAL, 0.7))
    with pytest.raises(TrimError, match="beyond") as error:
        trim.trim(device, NOMINAL)
    print(error.value)


def test_end_codes_in_range():
    device = Device(-31 * NOMINAL.ofs_pos, 15 * -NOMINAL.gain_neg)
    result = trim.trim(device, NOMINAL)
    report(result)
    assert (result.ofs_code, result.gain_code) == (31, -15)


def test_trim_moving_the_wrong_way():
    reversed_steps = Steps(-NOMINAL.ofs_pos, -NOMINAL.ofs_neg, NOMINAL.gain_pos, NOMINAL.gain_neg)
    with pytest.raises(TrimError, match="wrong way"):
        trim.trim(Device(3e-3, 0.0, steps=reversed_steps), NOMINAL)


@pytest.mark.parametrize("bad", [None, math.nan, math.inf, "0.125", True, [0.125]])
@pytest.mark.parametrize("at", [0, 1, 3])
def test_bad_reading(bad, at):
    device = Device(2e-3, 0.004)
    count = []

    def reader(vin, ofs, gain):
        count.append(vin)
        return bad if len(count) == at + 1 else device(vin, ofs, gain)

    with pytest.raises(TrimError, match="not a number"):
        trim.trim(reader, NOMINAL)


def test_flat_readings():
    with pytest.raises(TrimError, match="do not rise"):
        trim.trim(lambda vin, ofs, gain: 0.01, NOMINAL)


@pytest.mark.parametrize("steps", [
    Steps(0.52e-3, 0.47e-3, 1.1e-3, -0.95e-3),
    Steps(0.52e-3, -0.47e-3, -1.1e-3, -0.95e-3),
    Steps(0.0, -0.47e-3, 1.1e-3, -0.95e-3),
    Steps(math.nan, -0.47e-3, 1.1e-3, -0.95e-3),
    Steps("0.52e-3", -0.47e-3, 1.1e-3, -0.95e-3),
])
def test_bad_steps(steps):
    with pytest.raises(TrimError):
        trim.trim(Device(1e-3, 0.0), steps)
