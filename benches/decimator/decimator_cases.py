"""Decimator bench cases"""

import json
import os

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from fluxsd import sinc3

# 2.56 MHz, with the odd picosecond in the low phase
PERIOD_PS = 390625
HIGH_PS = 195312
CYCLES = 40 * sinc3.RATIO
FULL_SCALE_V = 0.5
SEED = 1

# -6 dBFS at 1 kHz, two whole periods in the run
TONE_AMPLITUDE = 0.5
TONE_PERIOD = 2560

# The settled DC value and the tone amplitude must land within 0.1% of full scale. This covers
# the residual quantization noise after sinc3 and the 0.1% gain loss of the model's leaky
# integrators (pole1 of 0.999), and is far below the error of a factor of 2 in the words.
TOLERANCE = 1e-3


def vin_nv(volts):
    return int(round(volts * 1e9))


def tone_volts(edge):
    return TONE_AMPLITUDE * FULL_SCALE_V * np.sin(2 * np.pi * edge / TONE_PERIOD)


def read_bit(handle):
    value = handle.value
    return int(value) if value.is_resolvable else -1


def tone_amplitude(edges, values):
    # fit a sine, a cosine and a constant at the tone frequency
    angle = 2 * np.pi * np.asarray(edges, dtype=float) / TONE_PERIOD
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    coefficients, *_ = np.linalg.lstsq(basis, sinc3.decode(values), rcond=None)
    return float(np.hypot(coefficients[0], coefficients[1]))


def tone_gain():
    # sinc3 response at the tone frequency relative to DC
    taps = sinc3.kernel()
    phase = np.exp(-2j * np.pi * np.arange(taps.size) / TONE_PERIOD)
    return float(abs(np.dot(taps, phase)) / taps.sum())


def compare(reference, captured):
    mismatches = abs(len(reference) - len(captured))
    for expected, got in zip(reference, captured):
        mismatches += expected != got
    return mismatches


async def run_case(dut, name, bits=None, level=None, tone=False):
    Clock(dut.clk, PERIOD_PS, period_high=HIGH_PS, unit="ps").start()

    # hold reset with the first input applied
    use_model = bits is None
    dut.use_model.value = int(use_model)
    dut.bit_drive.value = 0 if use_model else int(bits[0])
    dut.vin_nv.value = vin_nv(level * FULL_SCALE_V) if level is not None and use_model else 0
    dut.rst_n.value = 0
    for _ in range(4):
        await RisingEdge(dut.clk)

    # release reset between edges
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await ReadOnly()
    sampled = [read_bit(dut.bit_held)]

    # step one modulator cycle at a time
    captured = []
    unknown = 0
    unheld = 0
    previous = None
    for edge in range(1, CYCLES + 1):
        await RisingEdge(dut.clk)
        if not use_model and edge < CYCLES:
            dut.bit_drive.value = int(bits[edge])
        if tone:
            dut.vin_nv.value = vin_nv(tone_volts(edge))

        await FallingEdge(dut.clk)
        await ReadOnly()
        valid = dut.valid.value
        data = dut.data.value
        if not valid.is_resolvable or not data.is_resolvable:
            unknown += 1
        elif int(valid):
            captured.append((edge, data.to_unsigned()))
        elif previous is not None and data != previous:
            unheld += 1
        previous = data
        if edge < CYCLES:
            sampled.append(read_bit(dut.bit_held))

    # compare every word with the reference
    checks = {}
    resolved = min(sampled) >= 0
    checks["bits resolved"] = resolved
    if not use_model:
        checks["bits as driven"] = sampled == [int(bit) for bit in bits]
    if resolved:
        edges, values = sinc3.words(sampled)
        reference = list(zip(edges.tolist(), values.tolist()))
    else:
        reference = []
    mismatches = compare(reference, captured)
    checks["data held between words"] = unheld == 0
    checks["outputs known"] = unknown == 0

    # check the decoded value against the input
    record = {"case": name, "words": len(captured), "mismatches": mismatches}
    words = np.array([value for _, value in captured])
    if level is not None:
        settled = sinc3.settled(words)
        checks["settled value"] = abs(settled - level) <= TOLERANCE
        record["settled"] = settled
        record["input"] = level
    if tone:
        start = sinc3.SETTLING_WORDS
        if len(captured) <= start:
            raise ValueError(f"{len(captured)} words, the tone fit needs more than {start}")
        amplitude = tone_amplitude([edge for edge, _ in captured[start:]], words[start:])
        expected = TONE_AMPLITUDE * tone_gain()
        checks["tone amplitude"] = abs(amplitude - expected) <= TOLERANCE
        record["amplitude"] = amplitude
        record["expected_amplitude"] = expected

    record["failed_checks"] = [check for check, passed in checks.items() if not passed]
    record["failures"] = mismatches + len(record["failed_checks"])

    # record the case with its progress line
    line = f"case {name}: {len(captured)} words, {mismatches} mismatching"
    if level is not None:
        line += f", settled {record['settled']:+.6f} for {level:+.4f}"
    if tone:
        line += f", amplitude {record['amplitude']:.6f} for {record['expected_amplitude']:.6f}"
    if record["failed_checks"]:
        line += ", failed: " + ", ".join(record["failed_checks"])
    record["progress"] = line
    with open(os.environ["DECIMATOR_RESULTS"], "a") as results:
        results.write(json.dumps(record) + "\n")
    assert record["failures"] == 0, line


@cocotb.test()
async def dc_minus_quarter(dut):
    await run_case(dut, "dc -0.25", level=-0.25)


@cocotb.test()
async def dc_zero(dut):
    await run_case(dut, "dc 0", level=0.0)


@cocotb.test()
async def dc_plus_quarter(dut):
    await run_case(dut, "dc +0.25", level=0.25)


@cocotb.test()
async def dc_plus_045(dut):
    await run_case(dut, "dc +0.45", level=0.45)


@cocotb.test()
async def tone(dut):
    await run_case(dut, "tone -6 dBFS 1 kHz", tone=True)


@cocotb.test()
async def random_bits(dut):
    rng = np.random.default_rng(SEED)
    await run_case(dut, "random bits", bits=rng.integers(0, 2, CYCLES))


@cocotb.test()
async def all_ones(dut):
    await run_case(dut, "all ones", bits=np.ones(CYCLES, dtype=int), level=1.0)


@cocotb.test()
async def all_zeros(dut):
    await run_case(dut, "all zeros", bits=np.zeros(CYCLES, dtype=int), level=-1.0)
