"""Supply power"""

from .waves import MeasureError, trapezoid, window


def average_power_uw(time, voltage, current, edges, cycles):
    if cycles < 1:
        raise ValueError(f"cycle count must be positive, not {cycles}")
    if len(edges) < cycles + 1:
        raise MeasureError(f"{len(edges)} clock edges, power over {cycles} cycles needs {cycles + 1}")
    start, stop = edges[-cycles - 1], edges[-1]

    # integrate delivered power, which is positive while the source current is negative
    points, power = window(time, -voltage * current, start, stop)
    average = trapezoid(points, power) / (stop - start)
    if average <= 0:
        raise MeasureError(f"average supply power is {average * 1e6:.3g} uW, so the supply absorbs power "
                           "(check the current vector and its sign)")
    return average * 1e6
