"""Offset, gain and trim steps from the open-loop offset bench"""

from dataclasses import dataclass, field

from . import blocks
from .waves import MeasureError

DECK = blocks.ROOT / "benches" / "offset.sp"
FULL_SCALE = 0.5
INPUT = FULL_SCALE / 4
TRIM_CODE = {"ofs": 31, "gain": 15}

# every parameter that a case moves, at the deck's own values
DEFAULTS = {"vin_diff": 0.0, "x1_start": 0.05, "bit0": 1, "bit1": 0, "bit2": 1,
            "ofs_5": 1, "ofs_4": 0, "ofs_3": 0, "ofs_2": 0, "ofs_1": 0, "ofs_0": 0,
            "gain_4": 1, "gain_3": 0, "gain_2": 0, "gain_1": 0, "gain_0": 0}


# the deck's trim pin sources, from benches/sources.spice
CODE_SOURCES = {name: "v" + name.replace("_", "") for name in DEFAULTS if name.startswith(("ofs_", "gain_"))}


@dataclass
class Case:
    name: str
    settings: dict = field(default_factory=dict)
    vdd: float = None
    temp: float = None


def codes(sign):
    """Offset code 31 and gain code 15 of one sign, as the deck's pin parameters."""
    bit = 1 if sign > 0 else 0
    return {"ofs_5": bit, "ofs_4": 1, "ofs_3": 1, "ofs_2": 1, "ofs_1": 1, "ofs_0": 1,
            "gain_4": bit, "gain_3": 1, "gain_2": 1, "gain_1": 1, "gain_0": 1}


def dc_cases():
    """Trims at zero, then at full code of each sign, then zero trims with an input."""
    # At +0.25 of full scale the steps are -75 and +125 mV, so x1 starts at -87.5 mV and the
    # fitted pair begins at +37.5 mV, which centres it on zero as the leak of Ci1 needs.
    return [Case("zero"),
            Case("plus", codes(+1)),
            Case("minus", codes(-1)),
            Case("input", {"vin_diff": INPUT, "x1_start": -0.0875, "bit0": 0, "bit1": 1, "bit2": 0})]


def drift_cases():
    """Trims at zero at the corners of the supply and temperature ranges."""
    return [Case(f"drift_{vdd:g}v_{temp:g}c".replace("-", "m").replace(".", "p"), {}, vdd, temp)
            for vdd in (1.62, 1.98) for temp in (-40.0, 125.0)]


def control(setting, cases):
    """One session of every case, each fit printed under its case's name.

    A case that moves only trim pins alters their sources, which saves a parse. Any other
    case after the first is set by alterparam and reset, with its temperature.
    """
    _, lines = blocks.split_deck(DECK)
    save = next(line for line in lines if line.strip().startswith("save "))
    fit = blocks.between(lines, "tran ", "print offset_mv")
    tran = next(line for line in lines if line.strip().startswith("tran "))
    body, previous = [], None
    for case in cases:
        values = DEFAULTS | case.settings | {"vdd": setting.vdd if case.vdd is None else case.vdd}
        temp = setting.temp if case.temp is None else case.temp
        body += [f"echo \"offset: case {case.name}\""]

        as_parsed = previous is None and not case.settings and case.vdd is None and case.temp is None
        moved = {name for name in values if previous and values[name] != previous[0][name]}
        if previous and temp == previous[1] and moved <= set(CODE_SOURCES):
            body += [f"alter {CODE_SOURCES[name]} = {values['vdd'] * values[name]:g}" for name in sorted(moved)]
        elif not as_parsed:
            body += [f"alterparam {name}={value:g}" for name, value in values.items()]
            body += ["reset", f"option temp={temp:g}"]
        body += [save, tran, *fit]
        previous = (values, temp)
        body += [f"echo \"{case.name}_offset_mv = $&offset_mv\"", f"echo \"{case.name}_int1_a1 = $&int1_a1\""]
    return body + ["rusage time"]


def simulate(setting, cases):
    """Fitted offset and DAC gain of every case."""
    circuit, _ = blocks.split_deck(DECK, blocks.subcircuits(setting.netlist))
    lines = blocks.flatten_probes(control(setting, cases), circuit, setting.netlist)
    text = blocks.deck(setting, "fluxsd offset cases", circuit, lines)
    values = blocks.figures(blocks.run(setting, "offset_cases", text))
    result = {}
    for case in cases:
        offset, gain = blocks.require(values, [f"{case.name}_offset_mv", f"{case.name}_int1_a1"], "offset cases")
        if gain <= 0:
            raise MeasureError(f"case {case.name}: DAC gain {gain:g} is not positive")
        result[case.name] = (offset * 1e-3, gain)
    return result


def dc_parameters(fits, vref=FULL_SCALE):
    """Model parameters from the fitted cases.

    Each fit gives the DAC gain g_b (x1 step per unit bit over vref) and the intercept over it,
    g_u (u + offset + trim) / g_b, as an input in volts.
    """
    zero, zero_dac = fits["zero"]
    moved, _ = fits["input"]
    input_over_dac = (moved - zero) / INPUT
    if input_over_dac <= 0:
        raise MeasureError(f"input gain over DAC gain is {input_over_dac:g}")
    input_gain = input_over_dac * zero_dac
    offset = zero / input_over_dac
    parameters = {"a1": input_gain, "vref": vref, "offset": offset, "gain_error": input_over_dac - 1}
    for name, sign in (("pos", +1), ("neg", -1)):
        shifted, dac = fits["plus" if sign > 0 else "minus"]
        total = shifted * dac / input_gain
        parameters[f"ofs_step_{name}"] = (total - offset) / TRIM_CODE["ofs"]
        parameters[f"gain_step_{name}"] = (input_gain / dac - input_over_dac) / TRIM_CODE["gain"]
    return parameters


def drift_offsets(fits, parameters):
    """Input-referred offset at each drift case, with the gain ratio of the run's own conditions."""
    ratio = 1 + parameters["gain_error"]
    return {name: shifted / ratio for name, (shifted, _) in fits.items() if name.startswith("drift_")}
