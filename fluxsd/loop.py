"""Loop equations from a conversion record"""

from dataclasses import dataclass

import numpy as np

from . import decode
from .waves import MeasureError, crossings, half_supply, interp

WINDOW = 10e-9
LEAD = 2e-9
X1_TOLERANCE = 0.020
X2_TOLERANCE = 0.025
NODES = ("v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)")


@dataclass
class Check:
    window_misses: int
    starts: np.ndarray
    bits: np.ndarray
    x1: np.ndarray
    x2: np.ndarray
    r1: np.ndarray
    r2: np.ndarray


def clock_edges(time, clock, level):
    rises = crossings(time, clock, level, "rising")
    falls = crossings(time, clock, level, "falling")
    if not len(rises) or not len(falls):
        raise MeasureError("v(clk) does not both rise and fall through half the supply")
    return rises, falls


def bit_edges(time, clock, bit, level):
    """Bit changes from the first clock edge on, each with the latest falling and rising clock edge
    before it (minus infinity where there is none)."""
    rises, falls = clock_edges(time, clock, level)

    # Ignore changes before the first clock edge, which belong to the start from the
    # initial condition.
    changes = np.sort(np.concatenate([crossings(time, bit, level, "rising"), crossings(time, bit, level, "falling")]))
    changes = changes[changes >= min(rises[0], falls[0])]

    def latest(edges):
        index = np.searchsorted(edges, changes, side="right") - 1
        return np.where(index >= 0, edges[np.maximum(index, 0)], -np.inf)

    return changes, latest(falls), latest(rises)


def window_misses(time, clock, bit, level, window=WINDOW):
    """Bit changes that do not follow a falling clock edge within the window."""
    changes, last_fall, _ = bit_edges(time, clock, bit, level)
    return int(np.count_nonzero(changes - last_fall > window))


def cycle_samples(data, vdd=None, lead=LEAD):
    """Bit at each rising edge, x1 just before it and x2 just before the falling edge after it."""
    time = data.column("time")
    first = data.column(NODES[0]) - data.column(NODES[1])
    second = data.column(NODES[2]) - data.column(NODES[3])
    rises, bits = decode.sample_bits(data, vdd)
    _, falls = clock_edges(time, data.column("v(clk)"), half_supply(data, vdd))

    # Start at the first rising edge after a falling edge. An earlier one ends the phase 2
    # that began with the record, before any decision or input sample, so its x1 is the
    # initial state with whatever the power-up transient added.
    whole = rises > falls[0]
    rises, bits = rises[whole], bits[whole]

    # Leave out a last rising edge with no falling edge after it, because the record ends
    # in its phase 1 and holds no x2 for it.
    following = np.searchsorted(falls, rises)
    complete = following < len(falls)
    rises, bits, ends = rises[complete], bits[complete], falls[following[complete]]
    if len(rises) < 2:
        raise MeasureError(f"{data.path}: {len(rises)} whole clock cycles, the loop check needs two")
    return rises, bits, interp(rises - lead, time, first), interp(ends - lead, time, second)


def residuals(bits, x1, x2, params, u):
    """Misfit of each cycle to the loop equations, from the second cycle on."""
    # The first whole cycle has no previous x1 and x2, so it only starts the recursion.
    v = np.asarray(bits[1:], dtype=float)
    feedback = v * params["vref"]
    r1 = x1[1:] - (params["pole1"] * x1[:-1]
                   + params["a1"] * (u + params["offset"] - feedback / (1 + params["gain_error"])))
    r2 = x2[1:] - (params["pole2"] * x2[:-1] + params["c"] * x1[1:] - params["d"] * feedback)
    return r1, r2


def check(data, params, u, vdd=None, lead=LEAD, window=WINDOW):
    time = data.column("time")
    misses = window_misses(time, data.column("v(clk)"), data.column("v(bit)"), half_supply(data, vdd), window)
    starts, bits, x1, x2 = cycle_samples(data, vdd, lead)
    r1, r2 = residuals(bits, x1, x2, params, u)
    return Check(misses, starts[1:], bits[1:], x1[1:], x2[1:], r1, r2)


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


def figures(result):
    return [("bit_window_misses", result.window_misses),
            ("loop_x1_misses", int(np.count_nonzero(np.abs(result.r1) > X1_TOLERANCE))),
            ("loop_x2_misses", int(np.count_nonzero(np.abs(result.r2) > X2_TOLERANCE))),
            ("loop_x1_worst_mv", float(np.max(np.abs(result.r1))) * 1e3),
            ("loop_x2_worst_mv", float(np.max(np.abs(result.r2))) * 1e3),
            ("loop_x1_rms_mv", rms(result.r1) * 1e3),
            ("loop_x2_rms_mv", rms(result.r2) * 1e3),
            ("loop_cycles", len(result.r1))]
