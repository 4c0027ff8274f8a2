"""Step accuracy comparison tests"""

import numpy as np
import pytest

from fluxsd import accuracy, waves
from fluxsd.waves import MeasureError

PERIOD = 390.625e-9
VDD = 1.8
STEP = 1e-9


def run_file(path, x1_ends, bits):
    # bit k changes at the falling edge before clock edge k; phase j ends on x1_ends[j]
    cycles = len(bits)
    time = np.arange(0, (cycles + 0.5) * PERIOD, STEP)
    phase = time % PERIOD
    clock = np.interp(phase, [0, 1e-9, PERIOD / 2, PERIOD / 2 + 1e-9, PERIOD], [0, VDD, VDD, 0, 0])
    index = np.clip(np.floor((time - PERIOD / 2) / PERIOD).astype(int), 0, cycles - 1)
    bit = VDD * (np.asarray(bits)[np.clip(index + 1, 0, cycles - 1)] > 0)
    x1 = np.asarray(x1_ends, dtype=float)[index]
    x1[(phase > 3e-9) & (phase < PERIOD / 2 + 1e-9)] = 0
    waves.write(path, {"time": time, "v(clk)": clock, "v(vdd)": np.full_like(time, VDD), "v(bit)": bit,
                       "v(xdut.x1p)": 0.5 + x1 / 2, "v(xdut.x1n)": 0.5 - x1 / 2})
    return path


def test_error_before_streams_part(tmp_path):
    rng = np.random.default_rng(3)
    bits = np.where(rng.random(300) > 0.4, 1, -1)
    ends = rng.uniform(-0.2, 0.2, 300)
    other_bits = bits.copy()
    other_bits[200:] = -other_bits[200:]
    other_ends = ends + 0.5e-3
    other_ends[150] += 2e-3
    other_ends[250:] += 0.1
    reference = accuracy.Run(run_file(tmp_path / "fine.txt", ends, bits))
    candidate = accuracy.Run(run_file(tmp_path / "coarse.txt", other_ends, other_bits))
    result = accuracy.compare(reference, candidate)
    print(result)
    assert result["first_differing_bit"] == 200
    assert result["x1_max_error_mv"] == pytest.approx(2.5, abs=0.01)
    assert "decoded_difference_pct" in result


def test_decoded_difference_sign(tmp_path):
    bits = np.tile([1, -1], 150)
    higher = bits.copy()
    higher[-60:] = 1
    ends = np.zeros(300)
    reference = accuracy.Run(run_file(tmp_path / "fine.txt", ends, bits))
    candidate = accuracy.Run(run_file(tmp_path / "coarse.txt", ends, higher))
    result = accuracy.compare(reference, candidate)
    assert result["decoded_difference_pct"] > 0
    swapped = accuracy.compare(candidate, reference)
    assert swapped["decoded_difference_pct"] == pytest.approx(-result["decoded_difference_pct"])


def test_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        accuracy.Run(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(clk)\n 0 0\n 1e-9 x\n")
    with pytest.raises(MeasureError):
        accuracy.Run(garbled)
    assert accuracy.main([str(tmp_path / "absent.txt"), str(garbled)]) == 1
