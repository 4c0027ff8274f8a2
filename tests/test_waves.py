"""Waveform reader tests"""

from pathlib import Path

import numpy as np
import pytest

from fluxsd import waves

CASES = Path(__file__).parent / "cases"


def test_round_trip(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time V(BIT) i(VSupply)\n 0 0.1 -1e-3\n 1e-9 0.2 -2e-3\n 2e-9 0.3 -3e-3\n")
    data = waves.read(path)
    print(f"read {list(data)}")
    assert list(data) == ["time", "v(bit)", "i(vsupply)"]
    assert data.scale == "time"
    assert data.column("V(bit)")[2] == 0.3


def test_write_then_read(tmp_path):
    path = tmp_path / "wave.txt"
    time = np.linspace(0, 1e-6, 11)
    waves.write(path, {"time": time, "v(out)": np.sin(time * 1e6)})
    data = waves.read(path)
    assert np.allclose(data["v(out)"], np.sin(time * 1e6), rtol=1e-8)


def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    rising = waves.crossings(time, signal, 0.25, "rising")
    falling = waves.crossings(time, signal, 0.25, "falling")
    print(f"rising {rising}, falling {falling}")
    assert np.allclose(rising, [0.25, 2.25])
    assert np.allclose(falling, [1.75, 3.75])


def test_crossings_follow_level():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([0.0, 1.0, 1.0])
    level = np.array([0.0, 0.0, 2.0])
    assert np.allclose(waves.crossings(time, signal, level, "falling"), [1.5])
    assert len(waves.crossings(time, signal, level, "rising")) == 0


def test_interp_outside_fails():
    with pytest.raises(waves.MeasureError):
        waves.interp(3.0, np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0, 2.0]))


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(a)\n", "fewer than two"),
    (" time v(a)\n 0 1\n 1e-9 x\n", "not a number"),
    (" time v(a)\n 0 1\n 1e-9 2 3\n", "fields"),
    (" time v(a)\n 0 1\n 1e-9 nan\n", "non-finite"),
    (" time v(a)\n 0 1\n 0 2\n", "does not increase"),
    (" 0 1\n 1 2\n 2 3\n", "header"),
    (" frequency v(a) v(a)\n 1 1 0\n 2 1 0\n", "complex"),
])
def test_bad_files(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(waves.MeasureError, match=message):
        waves.read(path)


def test_missing_file_and_column():
    with pytest.raises(waves.MeasureError, match="not found"):
        waves.read(CASES / "absent.txt")
    data = waves.read(CASES / "no_column" / "settle.txt")
    with pytest.raises(waves.MeasureError, match="v\\(x1n\\)"):
        data.column("v(x1n)")
