"""Bit stream decoding"""

import numpy as np

from .waves import MeasureError, at, crossings, half_supply, interp


def sample_bits(data, vdd=None, margin=0.2):
    time = data.column("time")
    clock = data.column("v(clk)")
    bit = data.column("v(bit)")
    level = half_supply(data, vdd)

    # sample at rising clock edges
    edges = crossings(time, clock, level, "rising")
    if len(edges) == 0:
        raise MeasureError(f"{data.path}: v(clk) never rises through half the supply")
    half = at(edges, time, level)
    values = interp(edges, time, bit)

    # reject levels between the logic thresholds
    undecided = np.abs(values - half) < margin * 2 * half
    if np.any(undecided):
        first = int(np.argmax(undecided))
        raise MeasureError(f"{data.path}: v(bit) is {values[first]:.3f} V at the clock edge at "
                           f"{edges[first] * 1e9:.1f} ns, neither high nor low")
    return edges, np.where(values > half, 1, -1)


def sinc2(bits, length=256):
    if length < 2 or length % 2:
        raise ValueError(f"sinc2 length must be even, not {length}")
    if len(bits) < length:
        raise MeasureError(f"{len(bits)} bits, the sinc2 filter needs {length}")

    # cascade two boxcars of half the length for a triangular window with unit DC gain
    half = length // 2
    weights = np.convolve(np.ones(half), np.ones(half))
    weights /= weights.sum()
    return float(np.dot(weights, np.asarray(bits[-len(weights):], dtype=float)))


def dc_error_pct(decoded, target):
    return (decoded - target) / 2 * 100
