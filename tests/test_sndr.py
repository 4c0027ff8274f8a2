"""SNDR measurement tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from fluxsd import sndr
from fluxsd.waves import MeasureError

CASES = Path(__file__).parent / "cases" / "sndr"
MODULATOR_RATE = 2.56e6
BAND = 10e3

# a wide band keeps the white-noise estimate within 0.1 dB of its expectation
RATE = 80e3
COUNT = 2 ** 16


def tone(frequency, amplitude=1.0, rate=RATE, count=COUNT):
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(count) / rate + 0.3)


def white(sigma, seed=11, count=COUNT):
    return sigma * np.random.default_rng(seed).standard_normal(count)


def expected_db(amplitude, sigma, rate=RATE):
    # white noise puts 2 band / rate of its power in band
    return 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * BAND / rate))


def second_order_loop(count, amplitude=0.5, frequency=1e3):
    level = amplitude * np.sin(2 * np.pi * frequency * np.arange(count) / MODULATOR_RATE)
    first, second, bit = 0.0, 0.0, 1.0
    bits = np.empty(count)
    for index, value in enumerate(level):
        first += value - bit
        second += first - bit
        bit = 1.0 if second >= 0 else -1.0
        bits[index] = bit
    return level, bits


@pytest.mark.parametrize("sigma", [1e-3, 1e-4])
def test_white_noise(sigma):
    value = sndr.sndr_db(tone(1e3) + white(sigma), RATE, BAND, 1e3)
    target = expected_db(1.0, sigma)
    print(f"noise {sigma:g}: SNDR {value:.3f} dB, expected {target:.3f} dB")
    assert value == pytest.approx(target, abs=0.5)


@pytest.mark.parametrize("offset", [0.0, 0.25, 0.5])
def test_tone_off_bin_centre(offset):
    frequency = (819 + offset) * RATE / COUNT
    value = sndr.sndr_db(tone(frequency) + white(1e-3), RATE, BAND, frequency)
    print(f"tone at bin 819 + {offset}: SNDR {value:.3f} dB")
    assert value == pytest.approx(expected_db(1.0, 1e-3), abs=0.5)


def test_half_amplitude_loses_6_db():
    noise = white(1e-3)
    full = sndr.sndr_db(tone(1e3) + noise, RATE, BAND, 1e3)
    half = sndr.sndr_db(tone(1e3, 0.5) + noise, RATE, BAND, 1e3)
    print(f"full {full:.3f} dB, half {half:.3f} dB")
    assert full - half == pytest.approx(20 * math.log10(2), abs=0.1)


def test_harmonic_counts_as_distortion():
    record = tone(1e3) + tone(3e3, 1e-3) + white(1e-7)
    value = sndr.sndr_db(record, RATE, BAND, 1e3)
    print(f"third harmonic at -60 dBc: SNDR {value:.3f} dB")
    assert value == pytest.approx(60.0, abs=0.1)


def test_harmonic_out_of_band_is_ignored():
    record = tone(1e3) + tone(12e3, 1e-3) + white(1e-5)
    assert sndr.sndr_db(record, RATE, BAND, 1e3) == pytest.approx(expected_db(1.0, 1e-5), abs=0.5)


def test_second_order_loop():
    # The loop's signal transfer is exactly one, so bits minus input is the whole error.
    level, bits = second_order_loop(2 ** 16)
    window = sndr.window(len(bits))
    error = np.abs(np.fft.rfft((bits - level) * window)) ** 2
    reference = 10 * math.log10(np.sum(level ** 2 * window ** 2) / (2 * error[1:257].sum() / len(bits)))
    value = sndr.sndr_db(bits, MODULATOR_RATE, BAND, 1e3)
    print(f"second-order loop at -6 dBFS: SNDR {value:.3f} dB, from its error {reference:.3f} dB")
    assert value == pytest.approx(reference, abs=0.5)
    assert value > 80


def test_offset_and_scale_do_not_matter():
    _, bits = second_order_loop(2 ** 16)
    value = sndr.sndr_db(bits, MODULATOR_RATE, BAND, 1e3)
    assert sndr.sndr_db((bits + 1) / 2, MODULATOR_RATE, BAND, 1e3) == pytest.approx(value, abs=1e-6)
    words = 2 ** 20 + np.round(2 ** 20 * (tone(1e3, 0.5, 20e3, 4096) + white(1e-4, count=4096)))
    scaled = (words - 2 ** 20) / 2 ** 20
    assert sndr.sndr_db(words, 20e3, BAND, 1e3) == pytest.approx(sndr.sndr_db(scaled, 20e3, BAND, 1e3), abs=1e-6)


def test_command_line(tmp_path, capsys):
    path = tmp_path / "words.txt"
    record = 2 ** 20 + np.round(2 ** 20 * (tone(1e3) / 2 + white(1e-4)))
    path.write_text("".join(f"{int(value)}\n" for value in record))
    assert sndr.main([str(path), "--rate", str(RATE), "--band", "10e3", "--tone", "1e3"]) == 0
    lines = capsys.readouterr().out.splitlines()
    print(lines)
    assert len(lines) == 1 and lines[0].startswith("sndr_db = ")
    assert float(lines[0].split("=")[1]) == pytest.approx(expected_db(0.5, 1e-4), abs=0.5)


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "file not found"),
    ("empty.txt", "no samples"),
    ("garbled.txt", "line 7"),
    ("not_finite.txt", "not finite"),
])
def test_bad_record_fails(name, message, capsys):
    with pytest.raises(MeasureError, match=message):
        sndr.read_record(CASES / name)
    assert sndr.main([str(CASES / name), "--rate", "20e3"]) == 1
    assert "sndr_db" not in capsys.readouterr().out


def test_short_record_fails():
    with pytest.raises(MeasureError, match="too coarse"):
        sndr.sndr_db(tone(1e3, count=512), RATE, BAND, 1e3)


def test_flat_record_fails():
    with pytest.raises(MeasureError, match="no tone"):
        sndr.sndr_db(np.ones(COUNT), RATE, BAND, 1e3)


@pytest.mark.parametrize("band, frequency", [(10e3, 12e3), (50e3, 1e3), (10e3, 0.0)])
def test_tone_outside_band_fails(band, frequency):
    with pytest.raises(ValueError):
        sndr.sndr_db(tone(1e3), RATE, band, frequency)
