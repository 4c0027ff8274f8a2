"""Start-up time"""

import numpy as np

from .waves import MeasureError, at, crossings, interp


def ramp_end(time, vdd, fraction=0.99):
    reached = np.nonzero(vdd >= fraction * vdd[-1])[0]
    if vdd[-1] <= 0 or not len(reached):
        raise MeasureError("v(vdd) never reaches its final value")
    return time[reached[0]]


def cycle_errors(time, clock, level, first_mode, second_mode, reference, begin, lead=2e-9):
    rises = crossings(time, clock, level, "rising")
    falls = crossings(time, clock, level, "falling")
    rises = rises[rises > begin]

    # sample each integrator at the end of its active phase
    errors = []
    for rise, next_rise in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > rise) & (falls < next_rise)]
        if len(fall) != 1:
            raise MeasureError(f"clock cycle at {rise * 1e9:.1f} ns has {len(fall)} falling edges")
        first = interp(next_rise - lead, time, first_mode) - at(next_rise - lead, time, reference)
        second = interp(fall[0] - lead, time, second_mode) - at(fall[0] - lead, time, reference)
        errors.append(max(abs(first), abs(second)))
    return np.array(errors)


def active_end_errors(time, clock, level, mode, reference, begin, lead=2e-9):
    """Common-mode error at the end of the active phase (clock low) of every whole cycle after begin."""
    rises = crossings(time, clock, level, "rising")
    ends = rises[rises > begin][1:]
    if not len(ends):
        raise MeasureError("no complete active phase after the supply ramp")
    return np.abs(interp(ends - lead, time, mode) - at(ends - lead, time, reference))


def ready_cycles(errors, tolerance=0.025, hold=4):
    outside = np.nonzero(errors > tolerance)[0]
    ready = int(outside[-1]) + 1 if len(outside) else 0
    if len(errors) - ready < hold:
        raise MeasureError(f"common modes are within {tolerance * 1e3:g} mV for only the last "
                           f"{len(errors) - ready} of {len(errors)} cycles, {hold} are needed")
    return ready
