"""Step accuracy of a converting run"""

import argparse
import sys

import numpy as np

from . import decode, settle, waves
from .waves import MeasureError


class Run:
    def __init__(self, path, vdd=None, instance="xdut"):
        data = waves.read(path)
        self.path = data.path
        time = data.column("time")
        level = waves.half_supply(data, vdd)
        self.edges, self.bits = decode.sample_bits(data, vdd)

        # end-of-phase differential output of the first integrator
        difference = data.column(f"v({instance}.x1p)") - data.column(f"v({instance}.x1n)")
        phases = settle.active_phases(time, data.column("v(clk)"), level)
        if not phases:
            raise MeasureError(f"{path}: no complete active phase")
        self.ends = np.array([end for _, end in phases])
        self.x1 = waves.interp(self.ends, time, difference)


def compare(reference, candidate, bits=256):
    """Largest end-of-phase difference before the streams part, and the decoded difference."""
    count = min(len(reference.bits), len(candidate.bits))
    if count == 0:
        raise MeasureError("no bits to compare")
    if np.any(np.abs(reference.edges[:count] - candidate.edges[:count]) > 1e-10):
        raise MeasureError("the two runs sample their bits at different clock edges")
    differ = np.nonzero(reference.bits[:count] != candidate.bits[:count])[0]
    first = int(differ[0]) if len(differ) else count
    parted = reference.edges[first] if first < count else np.inf

    # phases that end before the first differing bit reaches the DAC
    shared = min(len(reference.ends), len(candidate.ends))
    before = reference.ends[:shared] < parted - 1e-10
    if not np.any(before):
        raise MeasureError("the bit streams differ before the first complete active phase")
    error = np.abs(reference.x1[:shared][before] - candidate.x1[:shared][before])
    result = {"first_differing_bit": first, "phases_compared": int(before.sum()),
              "x1_max_error_mv": float(error.max() * 1e3),
              "x1_largest_mv": float(np.abs(reference.x1[:shared][before]).max() * 1e3)}
    if count >= bits:
        result["decoded_difference_pct"] = decode.dc_error_pct(
            decode.sinc2(candidate.bits, bits), decode.sinc2(reference.bits, bits))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fluxsd.accuracy",
                                     description="compare a converting run with one at half the step")
    parser.add_argument("reference", help="wrdata file of the finer run")
    parser.add_argument("candidate", help="wrdata file of the run under test")
    parser.add_argument("--vdd", help="supply, when v(vdd) is not saved")
    parser.add_argument("--bits", type=int, default=256, help="sinc2 length")
    options = parser.parse_args(argv)
    try:
        print(f"accuracy: reading {options.reference} and {options.candidate}", file=sys.stderr)
        result = compare(Run(options.reference, options.vdd), Run(options.candidate, options.vdd), options.bits)
    except MeasureError as error:
        print(f"accuracy: error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
