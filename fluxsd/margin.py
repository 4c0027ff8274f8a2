"""Loop phase margin"""

import numpy as np

from .waves import MeasureError


def unity_crossings(frequency, real, imaginary):
    gain = np.asarray(real) + 1j * np.asarray(imaginary)
    magnitude = np.abs(gain)
    if np.any(frequency <= 0):
        raise MeasureError("frequencies must be positive")
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is exactly zero at some frequency")
    if magnitude[0] < 1:
        raise MeasureError(f"low-frequency loop gain is {magnitude[0]:.3g}, below 1")

    # unwrap phase from the lowest frequency
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"loop gain has a phase of {phase[0]:.1f} deg at low frequency, "
                           "expected near 0 (is the sign of T inverted?)")

    # interpolate each crossing of unity on log frequency
    level = np.log(magnitude)
    above = level > 0
    results = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        fraction = level[index] / (level[index] - level[index + 1])
        log_frequency = np.log(frequency[index]) + fraction * np.log(frequency[index + 1] / frequency[index])
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        # a phase that rose past 0 deg is as far from -180 deg as one that fell past -360 deg
        results.append((float(np.exp(log_frequency)), (180 + angle + 180) % 360 - 180))
    if not results:
        raise MeasureError(f"loop gain never crosses 1 up to {frequency[-1]:.3g} Hz")
    return results


def worst_margin(frequency, real, imaginary):
    crossing = min(unity_crossings(frequency, real, imaginary), key=lambda item: item[1])
    return crossing[1], crossing[0]
