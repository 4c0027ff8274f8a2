"""Conversion bench: the 400-cycle transistor run and the model at the same corner"""

import sys

from . import blocks, blocks_dynamic, blocks_offset, decode, loop, model, post, waves
from .waves import MeasureError

figure = blocks.figure

DECK = blocks.ROOT / "benches" / "convert.sp"
TARGET = 0.25
CYCLES = 401
SINC2_BITS = 256
MINUTES = 45


def progress(text):
    print(f"convert bench: {text}", file=sys.stderr, flush=True)


def transistors(setting):
    """Decoded value and power of the 400-cycle run."""
    circuit, control = blocks.split_deck(DECK, blocks.subcircuits(setting.netlist))
    text = blocks.deck(setting, "fluxsd conversion of a DC input", circuit,
                       blocks.flatten_probes(control, circuit, setting.netlist))
    blocks.run(setting, "convert", text, minutes=MINUTES)
    options = post.parser().parse_args(["--dir", str(setting.folder), "convert"])
    return dict(post.convert(options))


def dc_model(setting):
    """Model parameters that a DC reading rests on: offset, gains, trim steps and leaks."""
    values = blocks_offset.dc_parameters(blocks_offset.simulate(setting, blocks_offset.dc_cases()))
    gains = blocks_dynamic.dc_gains(setting)
    c, d = blocks_dynamic.second_integrator(setting)
    pole1, pole2 = blocks_dynamic.poles(gains, values["a1"], c, d)
    return values | {"c": c, "d": d, "pole1": pole1, "pole2": pole2, "tau1": 1e-12, "slew1": 1e12,
                     "active1": 1.9e-7, "comp_offset": 0.0, "noise": 0.0, "seed": 1}


def loop_check(setting, values):
    """Bit timing and both integrators' equations in the transistor run."""
    text = setting.parameters.get("vin_diff", TARGET * blocks_offset.FULL_SCALE)
    try:
        u = float(text)
    except ValueError:
        raise MeasureError(f"vin_diff {text!r} is not a number") from None
    result = loop.check(waves.read(setting.folder / "convert.txt"), values, u, setting.vdd)
    progress(f"loop equations checked over {len(result.r1)} cycles at {u * 1e3:g} mV in")
    return loop.figures(result)


def main():
    try:
        setting = blocks.Setting()
        measured = transistors(setting)
        values = dc_model(setting)
        model.write_params(setting.folder / "params.txt", values)
        for name, value in loop_check(setting, values):
            figure(name, value)

        # decode the model's bits exactly as the transistor run's
        run = model.run(values, setting.folder / "model", vin=TARGET * blocks_offset.FULL_SCALE, cycles=CYCLES)
        bits = 2.0 * run.bits - 1.0
        decoded = decode.sinc2(bits, SINC2_BITS)
        progress(f"transistors decode {measured['decoded']:.5f}, the model {decoded:.5f} of full scale")
        figure("dc_error_pct", measured["dc_error_pct"])
        figure("decoded", measured["decoded"])
        figure("power_uw", measured["power_uw"])
        figure("cycles", measured["cycles"])
        figure("model_decoded", decoded)
        figure("model_minus_transistor_pct", decode.dc_error_pct(decoded, measured["decoded"]))
    except (MeasureError, model.ModelError) as error:
        print(f"convert bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
