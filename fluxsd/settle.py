"""Integrator settling"""

import numpy as np

from .waves import MeasureError, crossings, window


def active_phases(time, clock, level):
    falls = crossings(time, clock, level, "falling")
    rises = crossings(time, clock, level, "rising")
    phases = []
    for start in falls:
        later = rises[rises > start]
        if len(later):
            phases.append((start, later[0]))
    return phases


def settling_time(time, signal, start, end, tolerance):
    points, values = window(time, signal, start, end)
    step = values[-1] - values[0]
    band = tolerance * abs(step)

    # find the last excursion outside the band
    error = np.abs(values - values[-1])
    outside = np.nonzero(error > band)[0]
    last = outside[-1]

    # interpolate where the error enters the band
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return points[last] + fraction * (points[last + 1] - points[last]) - start, step


def _phase_settling(time, clock, level, positive, negative, skip, tolerance):
    difference = positive - negative
    phases = active_phases(time, clock, level)
    if len(phases) <= skip:
        raise MeasureError(f"{len(phases)} complete active phases, {skip} are skipped")
    results = []
    for start, end in phases[skip:]:
        duration, step = settling_time(time, difference, start, end, tolerance)
        results.append((duration, start, step))
    return results


def worst_settling(time, clock, level, positive, negative, skip=4, tolerance=1e-3, floor=0.005):
    results = [result for result in _phase_settling(time, clock, level, positive, negative, skip, tolerance)
               if abs(result[2]) >= floor]
    if not results:
        raise MeasureError(f"no active phase after the first {skip} has a step of {floor * 1e3:g} mV or more")
    return max(results)


def largest_step_settling(time, clock, level, positive, negative, skip=4, tolerance=1e-3):
    """Settling of the active phase with the largest step, as the specification times it."""
    results = _phase_settling(time, clock, level, positive, negative, skip, tolerance)
    return max(results, key=lambda result: abs(result[2]))


def phase_extremes(time, positive, negative, start, end):
    """Wrong-way excursion of the differential output, and the single-ended output range, in one phase."""
    points, difference = window(time, positive - negative, start, end)
    step = difference[-1] - difference[0]
    direction = 1.0 if step >= 0 else -1.0

    # most negative travel against the step, zero when the output never moves the wrong way
    excursion = min(0.0, float(np.min(direction * (difference - difference[0]))))
    _, positive_side = window(time, positive, start, end)
    _, negative_side = window(time, negative, start, end)
    outputs = np.concatenate((positive_side, negative_side))
    return excursion, float(outputs.min()), float(outputs.max())
