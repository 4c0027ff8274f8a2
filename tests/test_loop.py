"""Loop equation tests"""

from types import SimpleNamespace

import numpy as np
import pytest

from fluxsd import convert_bench, loop, waves

PERIOD = 390.625e-9
START = 10e-9
VDD = 1.8
VCMO = 0.5
U = 0.125
CYCLES = 24
PARAMS = {"a1": 0.2, "c": 0.5, "d": 0.1, "pole1": 0.999, "pole2": 0.998, "vref": 0.5, "offset": 1e-3,
          "gain_error": 0.01}


def ideal(params=PARAMS, dac1=None, cd2=None, cycles=CYCLES):
    """Bits and phase-end values of the loop, with the bit inverted at DAC1 or Cd2 in one cycle."""
    x1, x2, v = 0.0, -0.1, -1
    bits, first, second = [], [], []
    for k in range(cycles):
        one = -v if k == dac1 else v
        two = -v if k == cd2 else v
        feedback = one * params["vref"] / (1 + params["gain_error"])
        x1 = params["pole1"] * x1 + params["a1"] * (U + params["offset"] - feedback)
        x2 = params["pole2"] * x2 + params["c"] * x1 - params["d"] * two * params["vref"]
        bits.append(v)
        first.append(x1)
        second.append(x2)
        v = 1 if x2 >= 0 else -1
    return np.array(bits), np.array(first), np.array(second)


def transitions(bits):
    return [k for k in range(len(bits) - 1) if bits[k + 1] != bits[k]]


def record(path, bits, first, second, delay=3e-9, early=None, start_high=False, step=1e-9):
    """Held levels on a 1 ns grid, ending 10 ns after the last rising edge."""
    count = len(bits)
    rises = START + PERIOD * np.arange(count)
    falls = rises + PERIOD / 2
    time = np.arange(0, rises[-1] + 10e-9, step)
    clock = np.where((time >= START) & ((time - START) % PERIOD < PERIOD / 2), VDD, 0.0)

    # bit k from the falling edge before its cycle, or from a rising edge when flipped early
    changes = falls[:-1] + delay
    if early is not None:
        changes[early] = rises[early] + 8e-9
    level = np.where(np.asarray(bits)[np.searchsorted(changes, time, side="right")] > 0, VDD, 0.0)
    if start_high:
        level[time < START / 2] = VDD - level[0]

    # x1 at vcmo in phase 1, x2 held from each rising edge
    passed = np.searchsorted(rises, time, side="right")
    phase1 = (passed > 0) & (time < falls[np.maximum(passed - 1, 0)])
    x1 = np.where(phase1, 0.0, np.asarray(first)[np.minimum(passed, count - 1)])
    x2 = np.where(passed > 0, np.asarray(second)[np.maximum(passed - 1, 0)], -0.1)
    columns = {"time": time, "v(clk)": clock, "v(vdd)": np.full_like(time, VDD), "v(bit)": level,
               "i(vdd)": np.full_like(time, -1e-4), "v(xdut.x1p)": VCMO + x1 / 2, "v(xdut.x1n)": VCMO - x1 / 2,
               "v(xdut.x2p)": VCMO + x2 / 2, "v(xdut.x2n)": VCMO - x2 / 2}
    waves.write(path, columns)
    return columns


def measure(path, params=PARAMS):
    result = dict(loop.figures(loop.check(waves.read(path), params, U)))
    print(", ".join(f"{name} {value:.4g}" for name, value in result.items()))
    return result


def test_clean_record(tmp_path):
    bits, first, second = ideal()
    record(tmp_path / "convert.txt", bits, first, second)
    result = measure(tmp_path / "convert.txt")
    assert result["bit_window_misses"] == 0
    assert result["loop_x1_misses"] == 0
    assert result["loop_x2_misses"] == 0
    assert result["loop_x1_worst_mv"] < 0.01
    assert result["loop_x2_worst_mv"] < 0.01

    # the first rising edge precedes any decision, the second starts the recursion and the
    # last has no falling edge
    assert result["loop_cycles"] == CYCLES - 3


def test_power_up_transient(tmp_path):
    # x1 moves before the clock starts, which no loop cycle explains
    bits, first, second = ideal()
    columns = record(tmp_path / "convert.txt", bits, first, second)
    kick = np.where(columns["time"] < START, -0.04, 0.0)
    waves.write(tmp_path / "convert.txt", columns | {"v(xdut.x1p)": columns["v(xdut.x1p)"] + kick,
                                                     "v(xdut.x1n)": columns["v(xdut.x1n)"] - kick})
    result = measure(tmp_path / "convert.txt")
    assert result["loop_x1_misses"] == 0
    assert result["loop_x1_worst_mv"] < 0.01


def test_samples_pair_edges(tmp_path):
    bits, first, second = ideal()
    record(tmp_path / "convert.txt", bits, first, second)
    starts, sampled, x1, x2 = loop.cycle_samples(waves.read(tmp_path / "convert.txt"))
    assert np.allclose(np.diff(starts), PERIOD)
    assert np.array_equal(sampled, bits[1:-1])
    assert np.allclose(x1, first[1:-1], atol=1e-7)
    assert np.allclose(x2, second[1:-1], atol=1e-7)


def test_wrong_bit_at_cd2(tmp_path):
    bits, first, second = ideal(cd2=9)
    record(tmp_path / "convert.txt", bits, first, second)
    result = measure(tmp_path / "convert.txt")
    assert result["loop_x2_misses"] == 1
    assert result["loop_x1_misses"] == 0
    assert result["loop_x2_worst_mv"] == pytest.approx(100, abs=0.01)


def test_wrong_bit_at_dac1(tmp_path):
    bits, first, second = ideal(dac1=9)
    record(tmp_path / "convert.txt", bits, first, second)
    result = measure(tmp_path / "convert.txt")
    assert result["loop_x1_misses"] == 1
    assert result["loop_x2_misses"] == 0
    assert result["loop_x1_worst_mv"] == pytest.approx(200 / 1.01, abs=0.01)


@pytest.mark.parametrize("where", ["first", "last"])
def test_worst_in_either_place(tmp_path, where):
    # the first checked cycle is 2, the last is CYCLES - 2
    cycle = 2 if where == "first" else CYCLES - 2
    bits, first, second = ideal(cd2=cycle)
    record(tmp_path / "convert.txt", bits, first, second)
    result = measure(tmp_path / "convert.txt")
    assert result["loop_x2_misses"] == 1
    assert result["loop_x2_worst_mv"] == pytest.approx(100, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal(order):
    small, large = np.array([0.003, -0.001, 0.002]), np.array([0.004, 0.03, -0.25])
    result = dict(loop.figures(loop.Check(0, None, None, None, None, small[::order], large[::order])))
    assert result["loop_x1_worst_mv"] == pytest.approx(3)
    assert result["loop_x2_worst_mv"] == pytest.approx(250)
    assert result["loop_x1_misses"] == 0
    assert result["loop_x2_misses"] == 2


def test_early_flip_misses_window(tmp_path):
    bits, first, second = ideal()
    flipped = transitions(bits)[2]
    record(tmp_path / "convert.txt", bits, first, second, early=flipped)
    assert measure(tmp_path / "convert.txt")["bit_window_misses"] == 1


@pytest.mark.parametrize("delay, misses", [(3e-9, 0), (9e-9, 0), (12e-9, None)])
def test_window_after_falling_edge(tmp_path, delay, misses):
    bits, first, second = ideal()
    record(tmp_path / "convert.txt", bits, first, second, delay=delay)
    expected = len(transitions(bits)) if misses is None else misses
    assert measure(tmp_path / "convert.txt")["bit_window_misses"] == expected


def test_change_before_first_edge(tmp_path):
    bits, first, second = ideal()
    record(tmp_path / "convert.txt", bits, first, second, start_high=True)
    assert measure(tmp_path / "convert.txt")["bit_window_misses"] == 0


def test_doubled_c(tmp_path):
    bits, first, second = ideal()
    record(tmp_path / "convert.txt", bits, first, second)
    params = PARAMS | {"c": 2 * PARAMS["c"]}
    result = loop.check(waves.read(tmp_path / "convert.txt"), params, U)
    assert np.allclose(result.r2, -PARAMS["c"] * result.x1, atol=1e-6)
    assert dict(loop.figures(result))["loop_x2_misses"] > 0


def swapped(path, columns, stage):
    positive, negative = f"v(xdut.x{stage}p)", f"v(xdut.x{stage}n)"
    waves.write(path, columns | {positive: columns[negative], negative: columns[positive]})
    return loop.check(waves.read(path), PARAMS, U)


def test_swapped_x2(tmp_path):
    bits, first, second = ideal()
    result = swapped(tmp_path / "convert.txt", record(tmp_path / "convert.txt", bits, first, second), 2)
    expected = -2 * (PARAMS["c"] * result.x1 - PARAMS["d"] * PARAMS["vref"] * result.bits)
    assert np.allclose(result.r2, expected, atol=1e-6)
    assert np.allclose(result.r1, 0, atol=1e-6)
    assert dict(loop.figures(result))["loop_x2_misses"] > 0


def test_swapped_x1(tmp_path):
    bits, first, second = ideal()
    result = swapped(tmp_path / "convert.txt", record(tmp_path / "convert.txt", bits, first, second), 1)
    gain = 1 + PARAMS["gain_error"]
    expected = -2 * PARAMS["a1"] * (U + PARAMS["offset"] - PARAMS["vref"] * result.bits / gain)
    assert np.allclose(result.r1, expected, atol=1e-6)
    assert dict(loop.figures(result))["loop_x1_misses"] == len(result.r1)


def test_inverted_clock(tmp_path):
    bits, first, second = ideal()
    columns = record(tmp_path / "convert.txt", bits, first, second)
    waves.write(tmp_path / "convert.txt", columns | {"v(clk)": VDD - columns["v(clk)"]})
    result = measure(tmp_path / "convert.txt")
    assert result["bit_window_misses"] == len(transitions(bits))
    assert result["loop_x1_misses"] == result["loop_cycles"]


def test_missing_column(tmp_path):
    bits, first, second = ideal()
    columns = record(tmp_path / "convert.txt", bits, first, second)
    del columns["v(xdut.x2n)"]
    waves.write(tmp_path / "convert.txt", columns)
    with pytest.raises(waves.MeasureError, match="x2n"):
        loop.check(waves.read(tmp_path / "convert.txt"), PARAMS, U)


def test_no_clock_edges(tmp_path):
    bits, first, second = ideal()
    columns = record(tmp_path / "convert.txt", bits, first, second)
    waves.write(tmp_path / "convert.txt", columns | {"v(clk)": np.zeros_like(columns["time"])})
    with pytest.raises(waves.MeasureError, match="v\\(clk\\)"):
        loop.check(waves.read(tmp_path / "convert.txt"), PARAMS, U)


def test_undecided_bit(tmp_path):
    bits, first, second = ideal()
    columns = record(tmp_path / "convert.txt", bits, first, second)
    waves.write(tmp_path / "convert.txt", columns | {"v(bit)": np.full_like(columns["time"], VDD / 2)})
    with pytest.raises(waves.MeasureError, match="neither high nor low"):
        loop.check(waves.read(tmp_path / "convert.txt"), PARAMS, U)


@pytest.mark.parametrize("text", ["", " time v(clk) v(vdd) v(bit)\n 0 0 1.8 0\n 1e-9 1.8 1.8 x\n"])
def test_empty_or_garbled(tmp_path, text):
    (tmp_path / "convert.txt").write_text(text)
    with pytest.raises(waves.MeasureError):
        loop.check(waves.read(tmp_path / "convert.txt"), PARAMS, U)


def test_bench_figures(tmp_path):
    bits, first, second = ideal(cd2=5)
    record(tmp_path / "convert.txt", bits, first, second)
    setting = SimpleNamespace(folder=tmp_path, vdd=VDD, parameters={})
    result = dict(convert_bench.loop_check(setting, PARAMS))
    assert {"bit_window_misses", "loop_x1_misses", "loop_x2_misses", "loop_x1_worst_mv", "loop_x2_worst_mv",
            "loop_cycles"} <= set(result)
    assert result["loop_x2_misses"] == 1

    # another input moves every first-integrator step by a1 times the difference
    setting.parameters["vin_diff"] = str(U + 0.2)
    result = dict(convert_bench.loop_check(setting, PARAMS))
    assert result["loop_x1_worst_mv"] == pytest.approx(PARAMS["a1"] * 200)

    setting.parameters["vin_diff"] = "{vref}"
    with pytest.raises(waves.MeasureError, match="vin_diff"):
        convert_bench.loop_check(setting, PARAMS)
    setting.parameters.clear()
    (tmp_path / "convert.txt").unlink()
    with pytest.raises(waves.MeasureError, match="not found"):
        convert_bench.loop_check(setting, PARAMS)
