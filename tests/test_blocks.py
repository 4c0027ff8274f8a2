"""Block-simulation helpers of the command benches"""

import math

import numpy as np
import pytest

from fluxsd import blocks, blocks_dynamic, blocks_offset
from fluxsd.waves import MeasureError

CASES = blocks.ROOT / "tests" / "cases" / "blocks"


def fits_for(a1, offset, gain_error, steps, vref=0.5):
    """Offset-bench fits that a device with these parameters would give."""
    dac = a1 / (1 + gain_error)
    ratio = a1 / dac

    def fit(u, trim, gain_trim):
        dac_now = a1 / (1 + gain_error + gain_trim)
        return (a1 * (u + offset + trim) / dac_now, dac_now)

    return {"zero": fit(0, 0, 0), "input": fit(blocks_offset.INPUT, 0, 0),
            "plus": fit(0, 31 * steps[0], 15 * steps[2]), "minus": fit(0, 31 * steps[1], 15 * steps[3]),
            "drift_a": (ratio * (offset + 1e-3), dac)}


def test_dc_parameters_recover_a_known_device():
    print("blocks: parameters of a synthetic device")
    steps = (0.5e-3, -0.45e-3, 0.0011, -0.0009)
    fits = fits_for(0.2, -3e-3, 0.004, steps)
    values = blocks_offset.dc_parameters(fits)
    assert values["a1"] == pytest.approx(0.2, rel=1e-9)
    assert values["offset"] == pytest.approx(-3e-3, rel=1e-9)
    assert values["gain_error"] == pytest.approx(0.004, rel=1e-9)
    assert values["ofs_step_pos"] == pytest.approx(0.5e-3, rel=1e-9)
    assert values["ofs_step_neg"] == pytest.approx(-0.45e-3, rel=1e-9)
    assert values["gain_step_pos"] == pytest.approx(0.0011, rel=1e-9)
    assert values["gain_step_neg"] == pytest.approx(-0.0009, rel=1e-9)
    assert blocks_offset.drift_offsets(fits, values)["drift_a"] == pytest.approx(-2e-3, rel=1e-9)


def test_dc_parameters_refuse_a_reversed_input():
    fits = fits_for(0.2, 0, 0, (0.5e-3, -0.5e-3, 0.001, -0.001))
    fits["input"] = (-fits["input"][0], fits["input"][1])
    with pytest.raises(MeasureError):
        blocks_offset.dc_parameters(fits)


def test_figures_and_require():
    text = "noise: spectrum\nzero_offset_mv = -3.3e+00\nzero_int1_a1 = 0.198\nbad = number\n  Index   time\n"
    values = blocks.figures(text)
    assert values == {"zero_offset_mv": -3.3, "zero_int1_a1": 0.198}
    assert blocks.require(values, ["zero_int1_a1"], "case") == [0.198]
    with pytest.raises(MeasureError):
        blocks.require(values, ["zero_offset_mv", "input_offset_mv"], "case")


def test_split_deck_drops_listed_cells_and_keeps_the_rest():
    circuit, control = blocks.split_deck(CASES / "deck.sp", {"ota1"})
    assert not any("ota1.spice" in line for line in circuit)
    assert any(line == f".include {blocks.ROOT / 'spice' / 'fluxsd.spice'}" for line in circuit)
    assert any(line == f".include {blocks.ROOT / 'benches' / 'sources.spice'}" for line in circuit)
    assert not any(line.startswith(".lib") for line in circuit)
    assert control[0].strip() == "tran 5n 1u"


def test_split_deck_needs_a_control_section(tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text("title\nr1 a 0 1k\n.end\n")
    with pytest.raises(MeasureError):
        blocks.split_deck(deck)
    with pytest.raises(MeasureError):
        blocks.split_deck(tmp_path / "missing.sp")


def test_flatten_probes_reaches_extracted_nets_only():
    circuit = ["xint1 vdd 0 a b integrator1", "xbias vdd 0 ibias bias"]
    lines = blocks.flatten_probes(["let v = v(xint1.xota.foldn) - v(xint1.xota.absent) + v(xbias.xa.q)"],
                                  circuit, CASES / "netlist.spice")
    assert lines == ["let v = v(xint1.xota_foldn) - v(xint1.xota.absent) + v(xbias.xa.q)"]


def test_between_finds_the_fit_and_fails_without_markers():
    lines = ["save v(a)", "tran 5n 1u", "let a = 1", "let b = 2", "print a b"]
    assert blocks.between(lines, "tran ", "print ") == ["let a = 1", "let b = 2"]
    with pytest.raises(MeasureError):
        blocks.between(lines, "noise ", "print ")


def test_poles_from_dc_gain():
    gains = {"ota1_dc_gain_db": 60.0, "ota2_dc_gain_db": 40.0}
    first, second = blocks_dynamic.poles(gains, 0.2, 0.5, 0.1, reset_over_cs1=1.3)
    assert first == pytest.approx(1 - 1.3 * 0.2 / 1000)
    assert second == pytest.approx(1 - 0.6 / 100)


def step_record(slew, tau, step, delay=10e-9, length=190e-9):
    """A slew-then-exponential step after a dead time."""
    time = np.linspace(0, length, 20001)
    linear_from = abs(step) - slew * tau
    slewing = max(linear_from, 0) / slew
    value = np.zeros_like(time)
    moving = time - delay
    in_slew = (moving > 0) & (moving <= slewing)
    value[in_slew] = np.sign(step) * slew * moving[in_slew]
    after = moving > slewing
    remaining = abs(step) - max(linear_from, 0)
    value[after] = np.sign(step) * (abs(step) - remaining * np.exp(-(moving[after] - slewing) / tau))
    return time, value


@pytest.mark.parametrize("sign", [+1, -1])
def test_response_recovers_slew_and_time_constant(sign):
    print("blocks: slew and time constant of a synthetic step")
    time, value = step_record(slew=8e6, tau=10e-9, step=sign * 0.22)
    slew, tau, active = blocks_dynamic.response(time, value, 0.0, time[-1])
    assert slew == pytest.approx(8e6, rel=0.02)
    assert tau == pytest.approx(10e-9, rel=0.05)
    assert active == pytest.approx(190e-9 - 10e-9 - 0.02 * 0.22 / 8e6, rel=0.01)


def test_response_times_the_active_phase_after_the_kick():
    time, value = step_record(slew=8e6, tau=10e-9, step=0.22, delay=20e-9)
    kick = (time > 5e-9) & (time < 20e-9)
    value[kick] = -0.28 * np.sin(np.pi * (time[kick] - 5e-9) / 15e-9)
    _, _, active = blocks_dynamic.response(time, value, 0.0, time[-1])
    assert active == pytest.approx(190e-9 - 20e-9 - 0.02 * 0.22 / 8e6, rel=0.01)


def test_response_needs_a_step():
    time = np.linspace(0, 190e-9, 101)
    with pytest.raises(MeasureError):
        blocks_dynamic.response(time, np.full_like(time, 1e-4), 0.0, time[-1])


def test_noise_estimate_of_a_white_spectrum():
    print("blocks: noise estimate of a flat spectrum")
    frequency = np.logspace(0, 9, 181)
    density = np.full_like(frequency, 20e-9)
    unit, trim = 375e-15, 3.1e-15
    result = blocks_dynamic.noise_estimate(frequency, density, unit, trim, 27.0, 20e6, 0.2, 176.0)
    reset = 1 + (375e-15 + 23 * 3.1e-15) / 1.5e-12
    ktc = 4 * blocks_dynamic.BOLTZMANN * 300.15 / 1.5e-12 * reset
    sampled = (20e-9 * reset) ** 2 * math.pi / 2 * 20e6
    assert result["noise"] == pytest.approx(math.sqrt(ktc + sampled), rel=1e-6)
    assert result["noise_ktc_uv"] == pytest.approx(1e6 * math.sqrt(ktc / 128), rel=1e-6)


def test_noise_estimate_counts_flicker_in_band_only():
    frequency = np.logspace(0, 9, 181)
    white = np.full_like(frequency, 20e-9)
    flicker = np.sqrt((20e-9) ** 2 * (1 + np.where(frequency < 1e5, 1e5 / frequency, 0)))
    quiet = blocks_dynamic.noise_estimate(frequency, white, 375e-15, 3.1e-15, 27.0, 20e6, 0.2, 176.0)
    noisy = blocks_dynamic.noise_estimate(frequency, flicker, 375e-15, 3.1e-15, 27.0, 20e6, 0.2, 176.0)
    reset = 1 + (375e-15 + 23 * 3.1e-15) / 1.5e-12
    expected = 128 * (20e-9 * reset) ** 2 * 1e5 * math.log(1e4 / 176.0)
    assert noisy["noise"] ** 2 - quiet["noise"] ** 2 == pytest.approx(expected, rel=0.02)


def test_noise_estimate_splits_white_from_flicker():
    print("blocks: white and flicker parts of OTA1's noise")
    frequency = np.logspace(0, 9, 181)
    white = np.full_like(frequency, 20e-9)
    flicker = np.sqrt((20e-9) ** 2 * (1 + np.where(frequency < 1e5, 1e5 / frequency, 0)))
    result = blocks_dynamic.noise_estimate(frequency, flicker, 375e-15, 3.1e-15, 27.0, 20e6, 0.2, 176.0)
    reset = 1 + (375e-15 + 23 * 3.1e-15) / 1.5e-12
    white_uv = 1e6 * math.sqrt((20e-9 * reset) ** 2 * math.pi / 2 * 20e6 / 128)
    flicker_uv = 1e6 * math.sqrt((20e-9 * reset) ** 2 * 1e5 * math.log(1e4 / 176.0))
    assert result["noise_ota_white_uv"] == pytest.approx(white_uv, rel=1e-3)
    assert result["noise_ota_flicker_uv"] == pytest.approx(flicker_uv, rel=0.02)
    parts = result["noise_ota_white_uv"] ** 2 + result["noise_ota_flicker_uv"] ** 2
    assert result["noise_ota_uv"] ** 2 == pytest.approx(parts, rel=1e-9)

    # a flat spectrum has no flicker, and the white part follows the loop's bandwidth
    flat = blocks_dynamic.noise_estimate(frequency, white, 375e-15, 3.1e-15, 27.0, 10e6, 0.2, 176.0)
    assert flat["noise_ota_flicker_uv"] == 0.0
    assert flat["noise_ota_white_uv"] == pytest.approx(white_uv / math.sqrt(2), rel=1e-3)


def test_noise_estimate_refuses_a_bad_spectrum():
    frequency = np.logspace(0, 9, 181)
    density = np.full_like(frequency, 20e-9)
    density[5] = np.nan
    with pytest.raises(MeasureError):
        blocks_dynamic.noise_estimate(frequency, density, 375e-15, 3.1e-15, 27.0, 20e6, 0.2, 176.0)
    with pytest.raises(MeasureError):
        blocks_dynamic.noise_estimate(frequency[:5], density[:5], 375e-15, 3.1e-15, 27.0, 20e6, 0.2, 176.0)


def test_setting_needs_the_signoff_environment(tmp_path):
    with pytest.raises(MeasureError):
        blocks.Setting({})
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "3"}
    setting = blocks.Setting(environment)
    assert setting.sample and setting.vdd == 1.8
    with pytest.raises(MeasureError):
        blocks.Setting(environment | {"SIGNOFF_VDD": "high"})


def test_operating_point_check_refuses_the_false_state(tmp_path):
    print("blocks: operating point of the stability bench")
    environment = {"SIGNOFF_HEADER": str(CASES / "netlist.spice"), "SIGNOFF_NETLIST": str(CASES / "netlist.spice"),
                   "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "ss_cold", "SIGNOFF_VDD": "1.62",
                   "SIGNOFF_TEMP": "-40"}
    setting = blocks.Setting(environment)
    good = "v(x1p) = 5.06e-01\nv(x1n) = 5.04e-01\nv(s2_x2p) = 4.83e-01\nv(s2_x2n) = 4.79e-01\n"
    (tmp_path / "gains.log").write_text(good)
    blocks_dynamic.check_outputs(setting, "gains")
    (tmp_path / "gains.log").write_text(good.replace("4.83e-01", "1.62e+00"))
    with pytest.raises(MeasureError):
        blocks_dynamic.check_outputs(setting, "gains")
    (tmp_path / "gains.log").write_text("v(x1p) = 5.06e-01\n")
    with pytest.raises(MeasureError):
        blocks_dynamic.check_outputs(setting, "gains")
