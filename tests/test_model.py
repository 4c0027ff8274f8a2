"""Real-number model tests"""

import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from fluxsd import model
from fluxsd.model import FULL_SCALE, ModelError

IDEAL = dict(a1=0.2, c=0.5, d=0.1, pole1=1.0, pole2=1.0, vref=0.5, offset=0.0, gain_error=0.0,
             ofs_step_pos=0.52e-3, ofs_step_neg=-0.49e-3, gain_step_pos=1.1e-3, gain_step_neg=-0.9e-3,
             tau1=1e-9, slew1=1e9, active1=180e-9, comp_offset=0.0, noise=0.0, seed=1)

# The settled sinc3 words of an ideal loop scatter by about 1e-5 of full scale rms, and the mean
# of 28 of them lands within 1.5e-6 from -0.7 to +0.7 of full scale.
RESOLUTION = 1e-5
QUARTER = 0.25 * FULL_SCALE


@pytest.fixture(scope="module")
def binary():
    return model.build()


def read(binary, folder, vin, ofs=0, gain=0, **changes):
    return model.read_dc({**IDEAL, **changes}, folder, vin, ofs=ofs, gain=gain, binary=binary)


@pytest.mark.parametrize("fraction", [0.25, -0.25, 0.613, -0.377])
def test_dc_reading(binary, tmp_path, fraction):
    result = model.run(IDEAL, tmp_path, vin=fraction * FULL_SCALE, binary=binary)
    decoded, volts = model.decode_dc(result.words)
    print(f"{fraction:+.3f} of full scale reads {decoded:+.7f}, {len(result.words)} words")
    assert len(result.bits) == model.CYCLES
    assert len(result.words) == model.CYCLES // model.DECIMATION
    assert decoded == pytest.approx(fraction, abs=RESOLUTION)
    assert volts == pytest.approx(fraction * FULL_SCALE, abs=RESOLUTION * FULL_SCALE)


def test_bits_follow_input(binary, tmp_path):
    result = model.run(IDEAL, tmp_path, vin=QUARTER, binary=binary)
    ones = result.bits[64:].mean()
    print(f"fraction of ones {ones:.4f}")
    assert ones == pytest.approx(0.625, abs=0.005)


@pytest.mark.parametrize("offset", [1e-3, -1e-3])
def test_offset(binary, tmp_path, offset):
    clean = read(binary, tmp_path / "clean", QUARTER)
    shifted = read(binary, tmp_path / "offset", QUARTER, offset=offset)
    print(f"offset {offset * 1e3:+.1f} mV moves the reading by {(shifted - clean) * 1e3:+.4f} mV")
    assert shifted - clean == pytest.approx(offset, abs=10e-6)


def test_gain_error(binary, tmp_path):
    reading = read(binary, tmp_path, QUARTER, gain_error=0.01)
    error = reading / QUARTER - 1
    print(f"gain error {error * 100:+.4f}%")
    assert error == pytest.approx(0.01, abs=1e-4)


@pytest.mark.parametrize("code, shift", [(10, 5.2e-3), (-10, -4.9e-3), (0, 0.0)])
def test_offset_trim(binary, tmp_path, code, shift):
    reading = read(binary, tmp_path, QUARTER, ofs=code)
    print(f"offset code {code:+d} moves the reading by {(reading - QUARTER) * 1e3:+.4f} mV")
    assert reading - QUARTER == pytest.approx(shift, abs=10e-6)


@pytest.mark.parametrize("code, change", [(5, 5.5e-3), (-5, -4.5e-3)])
def test_gain_trim(binary, tmp_path, code, change):
    reading = read(binary, tmp_path, QUARTER, gain=code)
    print(f"gain code {code:+d} changes the gain by {(reading / QUARTER - 1) * 100:+.4f}%")
    assert reading / QUARTER - 1 == pytest.approx(change, abs=1e-4)


def test_noise_repeats(binary, tmp_path):
    noisy = {**IDEAL, "noise": 200e-6, "seed": 3}
    first = model.run(noisy, tmp_path / "first", vin=QUARTER, cycles=2048, binary=binary)
    again = model.run(noisy, tmp_path / "again", vin=QUARTER, cycles=2048, binary=binary)
    other = model.run({**noisy, "seed": 4}, tmp_path / "other", vin=QUARTER, cycles=2048, binary=binary)
    quiet = model.run(IDEAL, tmp_path / "quiet", vin=QUARTER, cycles=2048, binary=binary)
    print(f"bits that differ: other seed {np.sum(first.bits != other.bits)}, "
          f"no noise {np.sum(first.bits != quiet.bits)}")
    assert np.array_equal(first.bits, again.bits)
    assert not np.array_equal(first.bits, other.bits)
    assert not np.array_equal(first.bits, quiet.bits)


def test_tone(binary, tmp_path):
    amplitude, frequency, periods = 0.25, 1000.0, 4
    cycles = int(periods * model.CLOCK_HZ / frequency)
    result = model.run(IDEAL, tmp_path, tone=(amplitude, frequency), cycles=cycles, binary=binary)
    decoded = (2 * result.words / model.WORD_FULL_SCALE - 1)[model.SKIP_WORDS:]
    crossings = int(np.sum(np.diff(np.sign(decoded)) != 0))
    print(f"{len(decoded)} words from {decoded.min():+.4f} to {decoded.max():+.4f}, {crossings} zero crossings")
    assert 0.47 < decoded.max() < 0.51
    assert -0.51 < decoded.min() < -0.47
    assert abs(crossings - 2 * periods) <= 1


def broken_file(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


GOOD_LINES = [f"{name} {value}" for name, value in IDEAL.items()]


@pytest.mark.parametrize("lines, message", [
    ([line for line in GOOD_LINES if not line.startswith("noise ")], "parameter noise is missing"),
    ([line if not line.startswith("pole2 ") else "pole2 1.0x" for line in GOOD_LINES], "expected a name and a number"),
    (GOOD_LINES + ["vref"], "expected a name and a number"),
    (GOOD_LINES + ["pole3 1"], "unknown parameter pole3"),
    (GOOD_LINES + ["a1 0.2"], "a1 given twice"),
    ([line if not line.startswith("seed ") else "seed 1.5" for line in GOOD_LINES], "seed must be an integer"),
])
def test_bad_parameter_file(binary, tmp_path, lines, message):
    path = broken_file(tmp_path / "params.txt", lines)
    with pytest.raises(ModelError, match=message) as error:
        model.run(path, tmp_path / "run", vin=QUARTER, cycles=256, binary=binary)
    print(str(error.value).splitlines()[-1])
    with pytest.raises(ModelError):
        model.read_params(path)


def test_comment_and_blank_lines(binary, tmp_path):
    path = broken_file(tmp_path / "params.txt", ["# typical corner", ""] + GOOD_LINES)
    assert model.read_params(path) == IDEAL
    result = model.run(path, tmp_path / "run", vin=QUARTER, binary=binary)
    assert model.decode_dc(result.words)[0] == pytest.approx(0.25, abs=RESOLUTION)


@pytest.mark.parametrize("arguments", [
    ["+vin=abc"],
    ["+tone_amplitude=0.1"],
    ["+vin=0.1", "+tone_amplitude=0.1", "+tone_frequency=1000"],
    ["+vin=0.1", "+ofs=10000"],
    ["+vin=0.1", "+gain=1x000"],
    ["+vin=3"],
])
def test_bad_plusargs(binary, tmp_path, arguments):
    params = model.write_params(tmp_path / "params.txt", IDEAL)
    command = [str(binary), f"+params={params}", "+cycles=256", f"+bits={tmp_path / 'bits.txt'}",
               f"+words={tmp_path / 'words.txt'}", *arguments]
    result = subprocess.run(command, capture_output=True, text=True)
    print(f"{' '.join(arguments)}: exit code {result.returncode}")
    assert result.returncode != 0


def test_rejects_bad_arguments(tmp_path):
    with pytest.raises(ModelError):
        model.write_params(tmp_path / "params.txt", {**IDEAL, "tau1": float("nan")})
    with pytest.raises(ModelError):
        model.write_params(tmp_path / "params.txt", {name: IDEAL[name] for name in list(IDEAL)[1:]})
    with pytest.raises(ModelError):
        model.write_params(tmp_path / "params.txt", {**IDEAL, "seed": -1})
    for code in (32, -32, 1.0, True):
        with pytest.raises(ModelError):
            model.ofs_bits(code)
    for code in (16, -16):
        with pytest.raises(ModelError):
            model.gain_bits(code)
    with pytest.raises(ModelError):
        model.run(IDEAL, tmp_path, binary=tmp_path / "none")
    with pytest.raises(ModelError):
        model.run(IDEAL, tmp_path, vin=0.1, tone=(0.1, 1e3), binary=tmp_path / "none")


def test_trim_code_bits():
    assert model.ofs_bits(0) == "100000"
    assert model.ofs_bits(5) == "100101"
    assert model.ofs_bits(-31) == "011111"
    assert model.gain_bits(0) == "10000"
    assert model.gain_bits(-3) == "00011"
    assert model.gain_bits(15) == "11111"


def test_no_verilator(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelError, match="verilator"):
        model.build(directory=tmp_path / "build")


def test_failed_build(tmp_path):
    broken = tmp_path / "decimator.sv"
    broken.write_text("module decimator (input logic clk;\nendmodule\n")
    sources = [*model.SOURCES[:2], broken]
    with pytest.raises(ModelError, match="exit code"):
        model.build(sources=sources, directory=tmp_path / "build")


def test_missing_binary(tmp_path):
    with pytest.raises(ModelError):
        model.run(IDEAL, tmp_path, vin=QUARTER, binary=tmp_path / "model_top")


def test_short_outputs(tmp_path):
    (tmp_path / "bits.txt").write_text("0110" * 60 + "\n")
    with pytest.raises(ModelError, match="bits"):
        model.read_bits(tmp_path / "bits.txt", 256)
    (tmp_path / "bits.txt").write_text("01x0" * 64 + "\n")
    with pytest.raises(ModelError):
        model.read_bits(tmp_path / "bits.txt", 256)
    with pytest.raises(ModelError, match="not written"):
        model.read_bits(tmp_path / "none.txt", 256)
    (tmp_path / "words.txt").write_text("1048576\n" * 30)
    with pytest.raises(ModelError, match="30 words"):
        model.read_words(tmp_path / "words.txt", 4096)
    (tmp_path / "words.txt").write_text("1048576\n" * 31 + "garbage\n")
    with pytest.raises(ModelError, match="not a decimal"):
        model.read_words(tmp_path / "words.txt", 4096)
    (tmp_path / "words.txt").write_text("1048576\n" * 31 + "4194304\n")
    with pytest.raises(ModelError, match="outside"):
        model.read_words(tmp_path / "words.txt", 4096)


def test_decode_known_words():
    zero = 2**20
    assert model.decode_dc([0, 0, 0, 0] + [zero] * 8) == (0.0, 0.0)
    assert model.decode_dc([zero] * 4 + [2**21] * 4) == (1.0, FULL_SCALE)
    assert model.decode_dc([zero] * 4 + [zero + 2**18] * 4) == (0.25, 0.25 * FULL_SCALE)
    assert model.decode_dc([zero] * 4 + [zero - 2**18, zero + 2**19]) == (0.125, 0.125 * FULL_SCALE)
    with pytest.raises(ModelError):
        model.decode_dc([zero] * 4)


def trim_command(params, folder):
    command = [sys.executable, "-m", "fluxsd.trim", "--params", str(params), "--workdir", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=model.ROOT)
    print(result.stdout)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {name: float(value) for name, value in figures.items()}


def test_trim_command(binary, tmp_path):
    device = {**IDEAL, "offset": 3.3e-3, "gain_error": -0.007, "noise": 100e-6, "seed": 9}
    params = model.write_params(tmp_path / "params.txt", device)
    code, figures = trim_command(params, tmp_path / "trim")
    assert code == 0
    assert figures["offset_untrimmed_mv"] == pytest.approx(3.3, abs=0.01)
    assert figures["gain_error_untrimmed_pct"] == pytest.approx(-0.7, abs=0.01)
    assert figures["ofs_code"] == -round(3.3e-3 / 0.49e-3)
    assert figures["gain_code"] == round(0.007 / 1.1e-3)
    assert abs(figures["offset_trimmed_mv"]) < 0.49 / 2 + 0.01
    assert abs(figures["gain_error_trimmed_pct"]) < 0.11 / 2 + 0.01


def test_trim_command_fails(tmp_path):
    params = broken_file(tmp_path / "params.txt", GOOD_LINES[1:])
    code, figures = trim_command(params, tmp_path / "trim")
    assert code != 0
    assert figures == {}


def icarus(tmp_path, sources, top):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("iverilog or vvp is not on PATH")
    output = tmp_path / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(output), "-s", top, *map(str, sources)], check=True)
    return output


ROUGH = {**IDEAL, "pole1": 0.999, "pole2": 0.9968, "offset": -3e-3, "gain_error": 0.008, "tau1": 12e-9,
         "slew1": 5e6, "comp_offset": 2e-3, "noise": 110e-6, "seed": 7}


def test_icarus_agrees(binary, tmp_path):
    params = model.write_params(tmp_path / "params.txt", ROUGH)
    plusargs = [f"+params={params}", "+tone_amplitude=0.25", "+tone_frequency=1000", "+cycles=4096",
                "+ofs=100101", "+gain=00011", f"+bits={tmp_path / 'bits.txt'}", f"+words={tmp_path / 'words.txt'}"]
    compiled = icarus(tmp_path, model.SOURCES, "model_top")
    subprocess.run(["vvp", "-n", str(compiled), *plusargs], check=True, capture_output=True)
    bits = model.read_bits(tmp_path / "bits.txt", 4096)
    words = model.read_words(tmp_path / "words.txt", 4096)
    result = model.run(params, tmp_path / "verilator", tone=(0.25, 1000.0), cycles=4096, ofs=5, gain=-3,
                       binary=binary)
    print(f"{len(bits)} bits and {len(words)} words, {np.sum(bits != result.bits)} bits differ")
    assert np.array_equal(bits, result.bits)
    assert np.array_equal(words, result.words)


PROBE = """
module probe;
    fluxsd_model model (.clk(1'b0), .rst_n(1'b0), .vin_nv(32'sd0), .ofs(6'b100000), .gain(5'b10000), .bit_out());
    initial begin
        #1;
        $display("%.17g %.17g %.17g %.17g", model.settle(0.03), model.settle(0.15), model.settle(0.5),
                 model.settle(-0.15));
    end
endmodule
"""


def test_settle(tmp_path):
    tau, slew, active = 12e-9, 5e6, 50e-9
    params = model.write_params(tmp_path / "params.txt", {**IDEAL, "tau1": tau, "slew1": slew, "active1": active})
    (tmp_path / "probe.sv").write_text(PROBE)
    compiled = icarus(tmp_path, [tmp_path / "probe.sv", model.SOURCES[1]], "probe")
    result = subprocess.run(["vvp", "-n", str(compiled), f"+params={params}"], check=True, capture_output=True,
                            text=True)
    small, large, limited, negative = map(float, result.stdout.split()[:4])
    print(f"settled steps {small:.6f}, {large:.6f}, {limited:.6f}, {negative:.6f} V")

    # linear below slew1 tau1 = 60 mV, slewing for 18 ns before 150 mV, slewing throughout for 500 mV
    assert small == pytest.approx(0.03 * (1 - math.exp(-active / tau)), rel=1e-12)
    assert large == pytest.approx(0.15 - slew * tau * math.exp(-(active - 18e-9) / tau), rel=1e-12)
    assert limited == pytest.approx(slew * active, rel=1e-12)
    assert negative == -large
