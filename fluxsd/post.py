"""Bench post-processing"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import decode, loop, margin, power, settle, startup, waves
from .waves import MeasureError

LOOPS = ("ota1", "ota2", "cmfb1", "cmfb2")


def progress(message):
    print(f"post: {message}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def node(options, name):
    return f"v({options.instance}.{name})" if options.instance else f"v({name})"


def load(options, name, scale):
    folder = options.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set and --dir was not given")
    data = waves.read(Path(folder) / name)
    if data.scale != scale:
        raise MeasureError(f"{data.path}: first column is {data.scale}, expected {scale}")
    progress(f"read {data.path} ({len(data[scale])} points, {len(data)} vectors)")
    return data


def convert(options):
    data = load(options, "convert.txt", "time")
    edges, bits = decode.sample_bits(data, options.vdd)
    progress(f"{len(bits)} bits sampled, {int((bits > 0).sum())} high")
    decoded = decode.sinc2(bits, options.bits)
    supply = power.average_power_uw(data.column("time"), data.column("v(vdd)"), data.column(options.current),
                                    edges, options.power_cycles)
    return [("dc_error_pct", decode.dc_error_pct(decoded, options.target)), ("decoded", decoded),
            ("power_uw", supply), ("cycles", len(edges))]


def settling(options):
    data = load(options, "settle.txt", "time")
    level = waves.half_supply(data, options.vdd)
    arguments = (data.column("time"), data.column("v(clk)"), level,
                 data.column(node(options, "x1p")), data.column(node(options, "x1n")))
    duration, start, step = settle.largest_step_settling(*arguments, skip=options.skip, tolerance=options.tolerance)
    progress(f"largest step {step * 1e3:.1f} mV in the phase at {start * 1e9:.1f} ns settles in {duration * 1e9:.1f} ns")
    end = next(stop for begin, stop in settle.active_phases(*arguments[:3]) if begin == start)
    excursion, lowest, highest = settle.phase_extremes(arguments[0], arguments[3], arguments[4], start, end)
    slowest, slow_start, slow_step = settle.worst_settling(*arguments, skip=options.skip, tolerance=options.tolerance,
                                                           floor=options.floor)
    progress(f"for information: slowest phase, at {slow_start * 1e9:.1f} ns with a step of {slow_step * 1e3:.1f} mV, "
             f"takes {slowest * 1e9:.1f} ns")
    return [("settle_ns", duration * 1e9), ("step_mv", step * 1e3), ("first_excursion_mv", excursion * 1e3),
            ("lowest_output_v", lowest), ("highest_output_v", highest)]


HOLD_LIMIT = 1e-9


def check_hold(current):
    """Refuse an operating point that the bench's pull-down comparator holds."""
    if not math.isfinite(current):
        raise MeasureError("the stability bench wrote no pull-down current for OTA2's outputs")
    if current > HOLD_LIMIT:
        raise MeasureError(f"the bench's pull-down takes {current * 1e9:.3g} nA from OTA2's outputs at the "
                           f"operating point, so OTA2's output common mode is held, not its own")


def stability(options):
    data = load(options, "stability.txt", "frequency")
    check_hold(float(data.column("s2_hold")[0]))
    results, failures = [], []
    for loop in LOOPS:
        try:
            phase_margin, unity = margin.worst_margin(data.column("frequency"), data.column(f"re_{loop}"),
                                                      data.column(f"im_{loop}"))
        except MeasureError as error:
            failures.append(f"{loop}: {error}")
            continue
        low = abs(complex(data.column(f"re_{loop}")[0], data.column(f"im_{loop}")[0]))
        results += [(f"{loop}_pm_deg", phase_margin), (f"{loop}_ugf_mhz", unity / 1e6),
                    (f"{loop}_dc_gain_db", 20 * math.log10(low))]
    if failures:
        for name, value in results:
            figure(name, value)
        raise MeasureError("; ".join(failures))
    return results


def start(options):
    data = load(options, "startup.txt", "time")
    time = data.column("time")
    begin = startup.ramp_end(time, data.column("v(vdd)"))
    progress(f"supply ramp ends at {begin * 1e9:.1f} ns")
    try:
        reference = float(options.reference)
    except ValueError:
        reference = data.column(options.reference)
    first = (data.column(node(options, "x1p")) + data.column(node(options, "x1n"))) / 2
    second = (data.column(node(options, "x2p")) + data.column(node(options, "x2n"))) / 2
    errors = startup.cycle_errors(time, data.column("v(clk)"), waves.half_supply(data, options.vdd),
                                  first, second, reference, begin)
    progress(f"{len(errors)} whole cycles after the ramp, last common-mode error {errors[-1] * 1e3:.1f} mV"
             if len(errors) else "no whole cycle after the ramp")
    figures = [("ready_cycles", startup.ready_cycles(errors, options.tolerance, options.hold))]

    # summing nodes against vcm at the end of each active phase
    summing = (data.column(node(options, "sump")) + data.column(node(options, "sumn"))) / 2
    summing_errors = startup.active_end_errors(time, data.column("v(clk)"), waves.half_supply(data, options.vdd),
                                               summing, data.column(options.summing_reference), begin)
    progress(f"summing-node common-mode error {summing_errors[0] * 1e3:.1f} mV in the first active phase, "
             f"{summing_errors[-1] * 1e3:.1f} mV in the last")
    figures.append(("summing_ready_cycles", startup.ready_cycles(summing_errors, options.tolerance, options.hold)))
    return figures


def hold(options):
    expected = options.expect
    if not expected or set(expected) - set("PNpn"):
        raise MeasureError(f"--expect takes the decisions' inputs as P, N (large) and p, n (small), not {expected!r}")
    results = []
    for step in ("fine", "conversion"):
        data = load(options, f"hold_{step}.txt", "time")
        time, clock, bit = data.column("time"), data.column("v(clk)"), data.column("v(bit)")
        level = float(np.median(waves.half_supply(data, options.vdd)))
        count = len(waves.crossings(time, clock, level, "falling"))
        if count > len(expected):
            raise MeasureError(f"{count} decisions in {data.path}, but --expect gives {len(expected)}")
        # one decision at each rising edge after the first
        _, sampled = decode.sample_bits(data, options.vdd)
        if len(sampled) - 1 < count:
            raise MeasureError(f"{len(sampled) - 1} decisions in {data.path}, expected {count}")
        bits = sampled[1:count + 1] > 0
        wrong = [index for index, (sign, value) in enumerate(zip(expected, bits)) if (sign in "Pp") != value]
        large = sum(1 for index in wrong if expected[index] in "PN")

        # edges in phase 1 change a held bit; edges late in phase 2 are slow decisions
        changes, fall_time, rise_time = loop.bit_edges(time, clock, bit, level)
        held = int(np.count_nonzero(rise_time > fall_time))
        delay = changes - fall_time
        window = int(np.count_nonzero(delay > options.window * 1e-9))
        decided = delay[fall_time > rise_time]
        if not len(decided):
            raise MeasureError(f"{data.path}: the bit never changes after a falling clock edge")
        progress(f"{step} step: {count} decisions, {held} bit edges in phase 1, {window} outside the "
                 f"{options.window:g} ns window, wrong decisions {wrong or 'none'}")

        # The conversion's step leaves a 10 uV decision slow, which is the solver's, so its row
        # counts changes of the held bit only.
        if step == "fine":
            results.append(("upsets", window))
        else:
            results += [("upsets_conversion", held), ("window_misses_conversion", window)]
        suffix = "" if step == "fine" else "_conversion"
        results += [(f"decision_ns{suffix}", float(decided.max()) * 1e9), (f"wrong_large{suffix}", large),
                    (f"wrong_small{suffix}", len(wrong) - large)]
    results.append(("decisions", count))
    return results


def parser():
    main_parser = argparse.ArgumentParser(prog="python3 -m fluxsd.post")
    main_parser.add_argument("--dir", help="run folder (default: SIGNOFF_DIR)")
    main_parser.add_argument("--instance", default="", help="instance whose inner nodes are read, such as xdut")
    main_parser.add_argument("--vdd", help="supply for the clock threshold when v(vdd) is not saved (default: SIGNOFF_VDD)")
    commands = main_parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("convert", help="decode the bit stream and average the supply power")
    command.add_argument("--target", type=float, default=0.25, help="input in full-scale units")
    command.add_argument("--bits", type=int, default=256, help="sinc2 length")
    command.add_argument("--power-cycles", type=int, default=256)
    command.add_argument("--current", default="i(vdd)", help="supply source current vector")
    command.set_defaults(run=convert)

    command = commands.add_parser("settle", help="first integrator settling time")
    command.add_argument("--skip", type=int, default=4, help="active phases ignored at the start")
    command.add_argument("--tolerance", type=float, default=1e-3, help="fraction of the step")
    command.add_argument("--floor", type=float, default=0.005, help="smallest step counted, in V")
    command.set_defaults(run=settling)

    command = commands.add_parser("stability", help="phase margins of the four loops")
    command.set_defaults(run=stability)

    command = commands.add_parser("startup", help="cycles until both common modes are ready")
    command.add_argument("--reference", default="v(vcmo)", help="reference vector or level in V")
    command.add_argument("--summing-reference", default="v(vcm)", help="summing-node reference vector")
    command.add_argument("--tolerance", type=float, default=0.025, help="in V")
    command.add_argument("--hold", type=int, default=4, help="fewest good cycles at the end of the file")
    command.set_defaults(run=start)

    command = commands.add_parser("hold", help="bit edges outside the decision window, at both steps")
    command.add_argument("--expect", default="", help="inputs of the decisions in order: P, N large, p, n small")
    command.add_argument("--window", type=float, default=10, help="decision window after the falling edge, ns")
    command.set_defaults(run=hold)
    return main_parser


def main(argv=None):
    options = parser().parse_args(argv)
    try:
        results = options.run(options)
    except MeasureError as error:
        print(f"post {options.command}: error: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
