"""Offset and gain trim"""

import argparse
import itertools
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import model
from .model import FULL_SCALE, GAIN_MAX, OFS_MAX

LEVEL = 0.25 * FULL_SCALE


class TrimError(Exception):
    pass


@dataclass
class Steps:
    ofs_pos: float
    ofs_neg: float
    gain_pos: float
    gain_neg: float


@dataclass
class Reading:
    vin: float
    ofs: int
    gain: int
    value: float


@dataclass
class Trim:
    ofs_code: int
    gain_code: int
    offset_untrimmed: float
    gain_error_untrimmed: float
    offset_trimmed: float
    gain_error_trimmed: float
    readings: list = field(default_factory=list)


def progress(message):
    print(f"trim: {message}", file=sys.stderr, flush=True)


def check_steps(steps):
    for name in ("ofs_pos", "ofs_neg", "gain_pos", "gain_neg"):
        value = getattr(steps, name)
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
                or not math.isfinite(value):
            raise TrimError(f"step {name} is {value!r}, not a number")
    if not (steps.ofs_pos > 0 > steps.ofs_neg and steps.gain_pos > 0 > steps.gain_neg):
        raise TrimError(f"the steps of sign bit 1 must be positive and those of sign bit 0 negative: {steps}")


def effect(code, step_pos, step_neg):
    return code * step_pos if code >= 0 else -code * step_neg


def nearest_code(correction, step_pos, step_neg, limit, name):
    magnitude = round(correction / (step_pos if correction >= 0 else step_neg))
    if magnitude > limit:
        raise TrimError(f"{name} needs code magnitude {magnitude}, beyond {limit}, to correct {correction:+.6g}")
    return magnitude if correction >= 0 else -magnitude


def read(reader, readings, vin, ofs, gain):
    value = reader(vin, ofs, gain)
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
            or not math.isfinite(value):
        raise TrimError(f"reading at {vin:+.4f} V with codes {ofs:+d} and {gain:+d} is {value!r}, not a number")
    readings.append(Reading(vin, ofs, gain, float(value)))
    return float(value)


def measure(reader, readings, ofs, gain):
    high = read(reader, readings, LEVEL, ofs, gain)
    low = read(reader, readings, -LEVEL, ofs, gain)
    slope = (high - low) / (2 * LEVEL)
    if slope <= 0:
        raise TrimError(f"readings of {high:+.6g} V and {low:+.6g} V do not rise with the input")
    offset = (high + low) / 2 / slope
    progress(f"codes {ofs:+d} and {gain:+d}: offset {offset * 1e3:+.4f} mV, gain error {(slope - 1) * 100:+.4f}%")
    return offset, slope - 1


def second_code(first, untrimmed, residual, step_pos, step_neg, limit, name):
    # Scale the steps by what the first code actually moved, because the drawn step differs
    # from the parameter. A first code of zero measures no step, so try the neighbouring code
    # on the side that shrinks the residual.
    if first != 0:
        scale = (residual - untrimmed) / effect(first, step_pos, step_neg)
        if scale <= 0:
            raise TrimError(f"{name} code {first:+d} moved the residual the wrong way "
                            f"({untrimmed:+.6g} to {residual:+.6g})")
        return nearest_code(-untrimmed, scale * step_pos, scale * step_neg, limit, name)
    if residual == 0:
        return 0
    return 1 if residual < 0 else -1


def trim(reader, steps):
    check_steps(steps)
    readings = []

    # read with both codes at zero
    offset0, gain0 = measure(reader, readings, 0, 0)

    # compute both codes from the parameter steps
    ofs1 = nearest_code(-offset0, steps.ofs_pos, steps.ofs_neg, OFS_MAX, "offset")
    gain1 = nearest_code(-gain0, steps.gain_pos, steps.gain_neg, GAIN_MAX, "gain")
    offset1, gain_error1 = measure(reader, readings, ofs1, gain1)

    # step each code toward the smaller residual
    ofs2 = second_code(ofs1, offset0, offset1, steps.ofs_pos, steps.ofs_neg, OFS_MAX, "offset")
    gain2 = second_code(gain1, gain0, gain_error1, steps.gain_pos, steps.gain_neg, GAIN_MAX, "gain")
    if (ofs2, gain2) == (ofs1, gain1):
        return Trim(ofs1, gain1, offset0, gain0, offset1, gain_error1, readings)
    offset2, gain_error2 = measure(reader, readings, ofs2, gain2)

    # keep the better code of each, and read again if that pair is new
    ofs = ofs2 if abs(offset2) < abs(offset1) else ofs1
    gain = gain2 if abs(gain_error2) < abs(gain_error1) else gain1
    if (ofs, gain) == (ofs1, gain1):
        return Trim(ofs, gain, offset0, gain0, offset1, gain_error1, readings)
    if (ofs, gain) == (ofs2, gain2):
        return Trim(ofs, gain, offset0, gain0, offset2, gain_error2, readings)
    offset3, gain_error3 = measure(reader, readings, ofs, gain)
    return Trim(ofs, gain, offset0, gain0, offset3, gain_error3, readings)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m fluxsd.trim", description="Trim the real-number model")
    parser.add_argument("--params", required=True, help="model parameter file")
    parser.add_argument("--workdir", required=True, help="folder for the model runs")
    parser.add_argument("--cycles", type=int, default=model.CYCLES, help="modulator cycles a reading")
    options = parser.parse_args(arguments)

    try:
        params = model.read_params(options.params)
        binary = model.build()
        folder = Path(options.workdir)
        count = itertools.count(1)

        def reader(vin, ofs, gain):
            return model.read_dc(options.params, folder / f"reading{next(count)}", vin, ofs=ofs, gain=gain,
                                 cycles=options.cycles, binary=binary)

        steps = Steps(params["ofs_step_pos"], params["ofs_step_neg"], params["gain_step_pos"],
                      params["gain_step_neg"])
        result = trim(reader, steps)
    except (model.ModelError, TrimError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1

    progress(f"{len(result.readings)} readings")
    print(f"offset_untrimmed_mv = {result.offset_untrimmed * 1e3:.6g}")
    print(f"offset_trimmed_mv = {result.offset_trimmed * 1e3:.6g}")
    print(f"gain_error_untrimmed_pct = {result.gain_error_untrimmed * 100:.6g}")
    print(f"gain_error_trimmed_pct = {result.gain_error_trimmed * 100:.6g}")
    print(f"ofs_code = {result.ofs_code}")
    print(f"gain_code = {result.gain_code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
