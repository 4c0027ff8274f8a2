"""Loop gains, settling, second-integrator coefficients and noise for the model"""

import math

import numpy as np

from . import blocks, post, settle, waves
from .waves import MeasureError

BENCHES = blocks.ROOT / "benches"
BOLTZMANN = 1.380649e-23
OVERSAMPLING = 128
BAND = 10e3
CLOCK = 2.56e6

# First integrator's capacitor units a side, from spice/integrator1.spice and the trim blocks.
# The trims' weights of 1 are two units in series, so 31 and 15 weights are 15.5 and 7.5 units.
CS1_UNITS = 4
COMMON_MODE_UNITS = 1
TRIM_UNITS = 15.5 + 7.5

# Summing-node capacitance that phase 1 resets, over Cs1, with the 375 fF and 3.1 fF units
# measured at tt. OTA1's input noise and its finite gain reach the input through it.
RESET_OVER_CS1 = (CS1_UNITS * 375.4 + COMMON_MODE_UNITS * 375.4 + TRIM_UNITS * 3.105) / (CS1_UNITS * 375.4)


def run_deck(setting, name, deck, control=None):
    """One project deck on the sign-off header and netlist; its printed figures."""
    circuit, lines = blocks.split_deck(deck, blocks.subcircuits(setting.netlist))
    lines = blocks.flatten_probes(control if control is not None else lines, circuit, setting.netlist)
    text = blocks.deck(setting, f"fluxsd {name}", circuit, lines)
    return blocks.figures(blocks.run(setting, name, text))


# outputs of both OTAs at the stability bench's operating point, around vcmo
OUTPUTS = ("x1p", "x1n", "s2_x2p", "s2_x2n")
OUTPUT_RANGE = (0.3, 0.7)


def check_outputs(setting, name):
    """Refuse an operating point with an OTA's outputs away from vcmo.

    The bench's DC paths also admit a state with both of OTA2's outputs at the supply,
    whose loop gain is meaningless.
    """
    voltages = blocks.node_voltages((setting.folder / f"{name}.log").read_text())
    for node in OUTPUTS:
        if node not in voltages:
            raise MeasureError(f"{name} printed no operating point for {node}")
        if not OUTPUT_RANGE[0] <= voltages[node] <= OUTPUT_RANGE[1]:
            raise MeasureError(f"{name}: {node} sits at {voltages[node]:.3f} V at the operating point, "
                               f"a false state of the bench's DC paths")


def loop_gains(setting):
    """DC gain and unity-gain frequency of each OTA loop, from the stability bench."""
    run_deck(setting, "stability", BENCHES / "stability.sp")
    check_outputs(setting, "stability")
    options = post.parser().parse_args(["--dir", str(setting.folder), "stability"])
    return dict(post.stability(options))


def first_row(path):
    """The first data row of a wrdata file, by column name."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} has no data row")
    try:
        values = [float(word) for word in lines[1]]
    except ValueError:
        raise MeasureError(f"{path}: unreadable row {' '.join(lines[1])[:60]!r}") from None
    if len(values) != len(lines[0]) or not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: the first row does not match its header")
    return dict(zip(lines[0], values))


def dc_gains(setting):
    """Both OTAs' DC gains from the stability bench's injections at 1 and 2 Hz alone."""
    _, lines = blocks.split_deck(BENCHES / "stability.sp")
    sweeps = [index for index, line in enumerate(lines) if line.strip() == "ac dec 20 1 1g"]
    if len(sweeps) != 8:
        raise MeasureError(f"the stability bench has {len(sweeps)} loop-gain sweeps, not 8")
    for index in sweeps:
        lines[index] = "ac lin 2 1 2"
    run_deck(setting, "dc_gains", BENCHES / "stability.sp", lines)
    check_outputs(setting, "dc_gains")
    first = first_row(setting.folder / "stability.txt")
    post.check_hold(first.get("s2_hold", math.nan))
    gains = {}
    for loop in ("ota1", "ota2"):
        value = abs(complex(first[f"re_{loop}"], first[f"im_{loop}"]))
        if not value > 0:
            raise MeasureError(f"{loop} has no loop gain at 1 Hz")
        gains[f"{loop}_dc_gain_db"] = 20 * math.log10(value)
    return gains


def poles(gains, a1, c, d, reset_over_cs1=RESET_OVER_CS1):
    """Per-cycle retention of both integrators from their OTAs' DC gains.

    With a DC gain A, charge conservation at the summing node gives a retention of
    about 1 - Cr/(A Ci) a cycle, Cr being every capacitor that phase 1 resets and phase 2
    joins to the summing node (Cs1, the common-mode units and the trims in the first
    integrator, Cs2 and Cd2 in the second).
    """
    first = 10 ** (gains["ota1_dc_gain_db"] / 20)
    second = 10 ** (gains["ota2_dc_gain_db"] / 20)
    return 1 - reset_over_cs1 * a1 / first, 1 - (c + d) / second


def second_integrator(setting):
    """c and d as built, from the second integrator's block bench."""
    values = run_deck(setting, "int2_block", BENCHES / "int2_block.sp")
    c, d = blocks.require(values, ["int2_c", "int2_d"], "int2_block")
    return c, d


def response(time, difference, start, end):
    """Slew rate, time constant and active time of one phase's step, from its record."""
    points, values = waves.window(time, difference, start, end)
    final = values[-1]
    step = final - values[0]
    if abs(step) < 1e-3:
        raise MeasureError(f"the phase at {start * 1e9:.1f} ns steps only {step * 1e3:.3f} mV")
    progress = (values - values[0]) / step

    # The DAC kick first throws the output the wrong way, so the slew is the fastest rise
    # toward the final value once the output has passed 2% of its step after the kick.
    kick = int(np.argmin(progress))
    moving = points[kick + int(np.argmax(progress[kick:] >= 0.02))]
    grid = np.arange(moving, end, 0.2e-9)
    if len(grid) < 10:
        raise MeasureError("the step leaves no time to settle")
    rate = np.gradient(np.sign(step) * np.interp(grid, points, values), grid)
    slew = float(rate.max())
    if slew <= 0:
        raise MeasureError("the output never moves toward its final value")

    # time constant from the tail between 10% and 0.2% of the step
    error = np.abs(final - values) / abs(step)
    last_out = np.nonzero(error > 0.1)[0][-1]
    tail = slice(last_out + 1, None)
    chosen = (error[tail] > 2e-3)
    if chosen.sum() < 3:
        raise MeasureError("fewer than three points in the settling tail")
    slope, _ = np.polyfit(points[tail][chosen], np.log(error[tail][chosen]), 1)
    if slope >= 0:
        raise MeasureError("the settling tail does not decay")

    # the active time counts from where the output leaves 2% of its start
    return slew, -1 / slope, end - moving


def settling(setting):
    """Settling figures and the model's slew, time constant and active time, from the settle bench."""
    run_deck(setting, "settle", BENCHES / "settle.sp")
    options = post.parser().parse_args(["--dir", str(setting.folder), "--instance", "xdut", "settle", "--skip", "0"])
    figures = dict(post.settling(options))
    data = waves.read(setting.folder / "settle.txt")
    time = data.column("time")
    level = waves.half_supply(data, str(setting.vdd))
    difference = data.column("v(xdut.x1p)") - data.column("v(xdut.x1n)")
    phases = settle.active_phases(time, data.column("v(clk)"), level)
    if not phases:
        raise MeasureError("the settle bench gave no complete active phase")
    slew, tau, active = response(time, difference, *phases[0])
    return figures, {"slew1": slew, "tau1": tau, "active1": active}


def noise_spectrum(setting):
    """OTA1's input-referred noise spectrum and the capacitor units at this corner."""
    values = run_deck(setting, "noise", BENCHES / "noise.sp")
    unit, trim = blocks.require(values, ["cs1_unit_ff", "trim_unit_ff"], "noise")
    data = waves.read(setting.folder / "noise.txt")
    return data.column("frequency"), data.column("inoise_spectrum"), unit * 1e-15, trim * 1e-15


def noise_estimate(frequency, density, unit, trim, temperature, loop_unity_hz, a1, low_hz):
    """Input-referred noise per sample, V rms, as white noise of the same in-band power.

    kT/C: 4kT/Cs1 a sample for both sides and both phases, raised by the common-mode units
    and the trim branches that switch onto the summing nodes. OTA1: its white floor over the
    closed loop's noise bandwidth (pi/2 times the loop's unity-gain frequency), plus its
    flicker excess inside the band, which the model must carry at OVERSAMPLING times
    its power because the model adds its noise white. The flicker is counted from low_hz,
    the lowest frequency that the spectrum's SNDR counts, because the spectrum drops the
    bins below it with DC. OTA1's noise reaches the input multiplied by the reset
    capacitance over Cs1, because every capacitor that phase 1 resets picks up the
    summing-node voltage in phase 2.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if len(frequency) < 10 or np.any(~np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("the noise spectrum is short or not finite")
    kelvin = temperature + 273.15
    cs1 = CS1_UNITS * unit
    reset = 1 + (COMMON_MODE_UNITS * unit + TRIM_UNITS * trim) / cs1
    ktc = 4 * BOLTZMANN * kelvin / cs1 * reset
    power = density ** 2 * reset ** 2

    # white floor from 10 to 20 MHz, where the sinks' flicker has died away
    floor_band = (frequency >= 10e6) & (frequency <= 20e6)
    if not floor_band.any():
        raise MeasureError("the noise spectrum does not reach 10 to 20 MHz")
    white = float(np.median(power[floor_band]))
    sampled = white * math.pi / 2 * loop_unity_hz

    # flicker excess inside the band
    band = (frequency >= low_hz) & (frequency <= BAND)
    excess = np.clip(power[band] - white, 0, None)
    flicker = float(np.trapezoid(excess, frequency[band])) if band.sum() > 1 else 0.0
    total = ktc + sampled + OVERSAMPLING * flicker
    return {"noise": math.sqrt(total), "noise_ktc_uv": 1e6 * math.sqrt(ktc / OVERSAMPLING),
            "noise_ota_white_uv": 1e6 * math.sqrt(sampled / OVERSAMPLING),
            "noise_ota_flicker_uv": 1e6 * math.sqrt(flicker),
            "noise_ota_uv": 1e6 * math.sqrt((sampled + OVERSAMPLING * flicker) / OVERSAMPLING),
            "noise_inband_uv": 1e6 * math.sqrt(total / OVERSAMPLING), "cs1_pf": cs1 * 1e12, "a1": a1}
