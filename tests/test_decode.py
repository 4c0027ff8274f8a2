"""Bit stream decoding tests"""

import numpy as np
import pytest

from fluxsd import decode, waves

PERIOD = 390.625e-9
VDD = 1.8


def first_order_bits(level, count):
    state, bits = 0.0, []
    for _ in range(count):
        bit = 1 if state >= 0 else -1
        state += level - bit
        bits.append(bit)
    return np.array(bits)


def clock(time, edge=1e-9):
    phase = time % PERIOD
    return np.interp(phase, [0, edge, PERIOD / 2, PERIOD / 2 + edge, PERIOD], [0, VDD, VDD, 0, 0])


def stream(bits, step=1e-9):
    # change the bit 10 ns after each falling edge, so it is stable at the next rising edge
    time = np.arange(0, (len(bits) - 0.25) * PERIOD, step)
    index = np.floor((time - PERIOD / 2 - 10e-9) / PERIOD).astype(int) + 1
    level = np.where(np.asarray(bits)[np.clip(index, 0, len(bits) - 1)] > 0, VDD, 0.0)
    return time, clock(time), level


def data_from(tmp_path, time, clk, bit, vdd=True):
    columns = {"time": time, "v(clk)": clk, "v(bit)": bit}
    if vdd:
        columns["v(vdd)"] = np.full_like(time, VDD)
    path = tmp_path / "convert.txt"
    waves.write(path, columns)
    return waves.read(path)


def test_sinc2_weights():
    # two boxcars of 2 give weights 1, 2, 1 over the last three of four bits
    assert decode.sinc2([5, 1, 0, 0], 4) == 0.25
    assert decode.sinc2([0, 0, 1, 0], 4) == 0.5
    assert decode.sinc2(np.ones(300), 256) == pytest.approx(1.0)


@pytest.mark.parametrize("level", [0.25, -0.4, 0.6])
def test_first_order_modulator(level):
    decoded = decode.sinc2(first_order_bits(level, 400), 256)
    error = decode.dc_error_pct(decoded, level)
    print(f"input {level}: decoded {decoded:.5f}, error {error:.4f}%")
    assert abs(error) < 0.1


def test_error_is_half_span():
    assert decode.dc_error_pct(0.27, 0.25) == pytest.approx(1.0)
    assert decode.dc_error_pct(0.23, 0.25) == pytest.approx(-1.0)


def test_decode_waveform(tmp_path):
    bits = first_order_bits(0.25, 300)
    data = data_from(tmp_path, *stream(bits))
    edges, sampled = decode.sample_bits(data)
    print(f"{len(sampled)} bits, first edge at {edges[0] * 1e9:.2f} ns")
    assert len(sampled) == 300
    assert np.array_equal(sampled, bits)
    assert np.allclose(np.diff(edges), PERIOD)
    assert decode.sinc2(sampled, 256) == pytest.approx(0.25, abs=2e-3)


def test_samples_at_rising_edge(tmp_path):
    # the bit is high only for 10 ns around every rising edge, so falling-edge sampling reads all lows
    time = np.arange(0, 40.5 * PERIOD, 0.5e-9)
    distance = np.minimum(time % PERIOD, PERIOD - time % PERIOD)
    pattern = np.where(distance < 5e-9, VDD, 0.0)
    data = data_from(tmp_path, time, clock(time), pattern)
    _, sampled = decode.sample_bits(data)
    assert np.all(sampled == 1)


def test_threshold_from_environment(tmp_path, monkeypatch):
    time, clk, bit = stream(first_order_bits(0.25, 20))
    data = data_from(tmp_path, time, clk, bit, vdd=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(waves.MeasureError, match="SIGNOFF_VDD"):
        decode.sample_bits(data)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    _, sampled = decode.sample_bits(data)
    assert len(sampled) == 20


def test_undecided_bit_fails(tmp_path):
    time, clk, bit = stream(first_order_bits(0.25, 20))
    data = data_from(tmp_path, time, clk, np.full_like(time, VDD / 2))
    with pytest.raises(waves.MeasureError, match="neither high nor low"):
        decode.sample_bits(data)


def test_too_few_bits_fails():
    with pytest.raises(waves.MeasureError, match="needs 256"):
        decode.sinc2(np.ones(255), 256)
