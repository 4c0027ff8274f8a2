"""Sinc3 decimator reference"""

import numpy as np

RATIO = 128
ORDER = 3
WIDTH = 22
MASK = (1 << WIDTH) - 1
FULL_SCALE = RATIO ** ORDER

# words after reset that still hold the zero state
SETTLING_WORDS = ORDER


def check_bits(bits):
    values = np.asarray(bits)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"bits must be a flat, non-empty sequence, not of shape {values.shape}")
    if values.dtype.kind == "b":
        return values.astype(np.int64)
    if values.dtype.kind not in "iu":
        raise ValueError(f"bits must be integers 0 or 1, not of type {values.dtype}")
    bad = np.flatnonzero((values != 0) & (values != 1))
    if bad.size:
        raise ValueError(f"bit {bad[0]} is {values[bad[0]]}, neither 0 nor 1")
    return values.astype(np.int64)


def words(bits):
    """Edges and words of the decimator for the bits that it samples from the first edge after reset."""
    bits = check_bits(bits)
    integrator1 = integrator2 = integrator3 = 0
    delay1 = delay2 = delay3 = 0
    phase = 0
    edges, values = [], []

    for edge, bit in enumerate(bits.tolist(), start=1):
        # update the combs on the last phase, from the integrators before the edge
        if phase == RATIO - 1:
            comb1 = (integrator3 - delay1) & MASK
            comb2 = (comb1 - delay2) & MASK
            comb3 = (comb2 - delay3) & MASK
            delay1, delay2, delay3 = integrator3, comb1, comb2
            edges.append(edge)
            values.append(comb3)

        # step the registered integrators together
        integrator1, integrator2, integrator3 = (
            (integrator1 + bit) & MASK,
            (integrator2 + integrator1) & MASK,
            (integrator3 + integrator2) & MASK,
        )
        phase = (phase + 1) % RATIO

    return np.array(edges, dtype=np.int64), np.array(values, dtype=np.int64)


def kernel():
    box = np.ones(RATIO, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


def decode(values):
    return 2.0 * np.asarray(values, dtype=float) / FULL_SCALE - 1.0


def settled(values):
    values = np.asarray(values)
    if values.size <= SETTLING_WORDS:
        raise ValueError(f"{values.size} words, the settled value needs more than {SETTLING_WORDS}")
    return float(np.mean(decode(values[SETTLING_WORDS:])))
