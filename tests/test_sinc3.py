"""Sinc3 decimator reference tests"""

import numpy as np
import pytest

from fluxsd import sinc3


def first_order_bits(level, count):
    state, bits = 0.0, []
    for _ in range(count):
        bit = 1 if state >= 0 else 0
        state += level - (2 * bit - 1)
        bits.append(bit)
    return np.array(bits)


def weight(n):
    # cubed boxcar of 128, rising edge and first bend
    rise = (n + 1) * (n + 2) // 2
    return rise if n < 128 else rise - 3 * (n - 127) * (n - 126) // 2


def test_impulse_words():
    # a lone 1 on the first edge reaches the words at edges 128, 256 and 384 three edges late
    edges, values = sinc3.words([1] + [0] * 639)
    assert edges.tolist() == [128, 256, 384, 512, 640]
    assert values.tolist() == [weight(124), weight(252), 3, 0, 0]
    assert values.tolist() == [7875, 8506, 3, 0, 0]


def test_impulse_moves_with_its_edge():
    _, early = sinc3.words([1] + [0] * 255)
    _, late = sinc3.words([0, 1] + [0] * 254)
    assert early.tolist() == [weight(124), weight(252)]
    assert late.tolist() == [weight(123), weight(251)]


def test_ones_from_reset():
    edges, values = sinc3.words(np.ones(1024, dtype=int))
    assert edges.tolist() == [128 * (index + 1) for index in range(8)]
    assert values.tolist() == [127 * 126 * 125 // 6, 1731010, 2**21 - 1] + [2**21] * 5
    assert sinc3.settled(values) == 1.0


def test_zeros_from_reset():
    _, values = sinc3.words(np.zeros(1024, dtype=int))
    assert values.tolist() == [0] * 8
    assert sinc3.settled(values) == -1.0


def test_alternating_bits_are_mid_scale():
    _, values = sinc3.words(np.tile([1, 0], 512))
    assert values[sinc3.SETTLING_WORDS:].tolist() == [2**20] * 5
    assert sinc3.settled(values) == 0.0


def test_words_match_convolution():
    # the word at edge k weighs the bits of edges k - 3 back to k - 384
    rng = np.random.default_rng(7)
    bits = rng.integers(0, 2, 128 * 40)
    edges, values = sinc3.words(bits)
    padded = np.concatenate([np.zeros(1, dtype=int), bits])
    filtered = np.convolve(padded, sinc3.kernel())
    assert sinc3.kernel().sum() == sinc3.FULL_SCALE
    assert values.tolist() == filtered[edges - 3].tolist()


def test_decode_scale():
    assert sinc3.decode([0, 2**19, 2**20, 3 * 2**19, 2**21]).tolist() == [-1.0, -0.5, 0.0, 0.5, 1.0]


@pytest.mark.parametrize("level", [-0.45, 0.25, 0.6])
def test_settled_follows_level(level):
    _, values = sinc3.words(first_order_bits(level, 128 * 24))
    value = sinc3.settled(values)
    print(f"level {level}: settled {value:.6f}")
    assert abs(value - level) < 1e-3


@pytest.mark.parametrize("bits", [
    [0, 1, 2, 1],
    [0, -1, 1],
    ["0", "1", "x"],
    [0.0, 1.0, 1.0],
    [0, None, 1],
    [],
    [[0, 1], [1, 0]],
])
def test_garbled_bits_fail(bits):
    with pytest.raises(ValueError):
        sinc3.words(bits)


def test_too_few_words_fail():
    _, values = sinc3.words(np.ones(128 * 3, dtype=int))
    with pytest.raises(ValueError):
        sinc3.settled(values)
