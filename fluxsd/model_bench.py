"""Model bench: block simulations, model parameters, trim and spectrum"""

import os
import sys

from . import blocks, blocks_dynamic, blocks_offset, model, sndr, trim
from .waves import MeasureError

figure = blocks.figure

TONE_AMPLITUDE = 0.25
TONE_HZ = 1e3
SPECTRUM_CYCLES = int(float(os.environ.get("SIGNOFF_SPECTRUM_CYCLES", 2**17)))
LOWEST_COUNTED_HZ = (sndr.SPREAD + 1) * 2.56e6 / SPECTRUM_CYCLES

# the plan's second-integrator coefficients, which its block bench gives within 0.1%
PLANNED_C = 0.5
PLANNED_D = 0.1


def progress(text):
    print(f"model bench: {text}", file=sys.stderr, flush=True)


def parameters(setting, fits):
    """Model parameters from this run's block simulations.

    A mismatch sample needs only what its DC figures rest on, so it keeps the planned c and d,
    settles ideally and adds no noise.
    """
    values = blocks_offset.dc_parameters(fits)
    gains = blocks_dynamic.dc_gains(setting) if setting.sample else blocks_dynamic.loop_gains(setting)
    for name in ("ota1_dc_gain_db", "ota2_dc_gain_db", "ota1_ugf_mhz"):
        if name in gains:
            figure(name, gains[name])
    report = {}
    if setting.sample:
        c, d = PLANNED_C, PLANNED_D
        values |= {"tau1": 1e-12, "slew1": 1e12, "active1": 1.9e-7, "noise": 0.0}
    else:
        c, d = blocks_dynamic.second_integrator(setting)
        settled, response = blocks_dynamic.settling(setting)
        values |= response
        report |= {f"settle_{name}": value for name, value in settled.items()}
        frequency, density, unit, trim_unit = blocks_dynamic.noise_spectrum(setting)
        estimate = blocks_dynamic.noise_estimate(frequency, density, unit, trim_unit, setting.temp,
                                                 gains["ota1_ugf_mhz"] * 1e6, values["a1"], LOWEST_COUNTED_HZ)
        values["noise"] = estimate.pop("noise")
        estimate.pop("a1")
        report |= estimate
    pole1, pole2 = blocks_dynamic.poles(gains, values["a1"], c, d)
    figure("reset_over_cs1", blocks_dynamic.RESET_OVER_CS1)
    values |= {"c": c, "d": d, "pole1": pole1, "pole2": pole2, "comp_offset": 0.0,
               "seed": int(setting.seed) if setting.sample else 1}
    return values, report


def trimmed(setting, values):
    """The trim procedure on the model, as production runs it."""
    binary = model.build()
    folder = setting.folder / "trim"
    count = iter(range(1, 100))

    def reader(vin, ofs, gain):
        return model.read_dc(values, folder / f"reading{next(count)}", vin, ofs=ofs, gain=gain, binary=binary)

    steps = trim.Steps(values["ofs_step_pos"], values["ofs_step_neg"], values["gain_step_pos"],
                       values["gain_step_neg"])
    return trim.trim(reader, steps), binary


def drift(setting, values, fits, result, binary):
    """Largest change of the trimmed offset across supply and temperature, codes held."""
    worst = 0.0
    for name, offset in blocks_offset.drift_offsets(fits, values).items():
        moved = values | {"offset": offset}
        reading = model.read_dc(moved, setting.folder / name, 0.0, ofs=result.ofs_code, gain=result.gain_code,
                                binary=binary)
        change = reading - result.offset_trimmed
        progress(f"{name}: untrimmed offset {offset * 1e3:+.3f} mV, trimmed {reading * 1e3:+.3f} mV")
        if abs(change) > abs(worst):
            worst = change
    return worst


def spectrum(setting, values, binary):
    """SNDR of a -6 dBFS, 1 kHz tone over the band."""
    run = model.run(values, setting.folder / "spectrum", tone=(TONE_AMPLITUDE, TONE_HZ), cycles=SPECTRUM_CYCLES,
                    binary=binary)
    samples = 2.0 * run.bits - 1.0
    (setting.folder / "spectrum" / "record.txt").write_text("\n".join(f"{value:g}" for value in samples) + "\n")
    return sndr.sndr_db(samples, model.CLOCK_HZ, band=blocks_dynamic.BAND, tone=TONE_HZ)


def main():
    try:
        setting = blocks.Setting()
        cases = blocks_offset.dc_cases() + (blocks_offset.drift_cases() if setting.sample else [])
        fits = blocks_offset.simulate(setting, cases)
        values, report = parameters(setting, fits)
        model.write_params(setting.folder / "params.txt", values)
        for name in ("a1", "c", "d", "pole1", "pole2", "gain_error", "tau1", "slew1", "active1"):
            figure(f"model_{name}", values[name])
        figure("model_offset_mv", values["offset"] * 1e3)
        figure("model_ofs_step_pos_mv", values["ofs_step_pos"] * 1e3)
        figure("model_ofs_step_neg_mv", values["ofs_step_neg"] * 1e3)
        figure("model_gain_step_pos_pct", values["gain_step_pos"] * 100)
        figure("model_gain_step_neg_pct", values["gain_step_neg"] * 100)
        figure("model_noise_uv", values["noise"] * 1e6)
        for name, value in report.items():
            figure(name, value)

        # A part that cannot be trimmed gets no trimmed figures, so their rows fail.
        try:
            result, binary = trimmed(setting, values)
        except trim.TrimError as error:
            progress(f"the trim procedure failed, so no trimmed figure is printed: {error}")
            if not setting.sample:
                figure("sndr_db", spectrum(setting, values, model.build()))
            return 0
        figure("offset_untrimmed_mv", result.offset_untrimmed * 1e3)
        figure("offset_trimmed_mv", result.offset_trimmed * 1e3)
        figure("gain_error_untrimmed_pct", result.gain_error_untrimmed * 100)
        figure("gain_error_trimmed_pct", result.gain_error_trimmed * 100)
        figure("ofs_code", result.ofs_code)
        figure("gain_code", result.gain_code)
        if setting.sample:
            figure("offset_drift_mv", drift(setting, values, fits, result, binary) * 1e3)
        else:
            figure("sndr_db", spectrum(setting, values, binary))
    except (MeasureError, model.ModelError, trim.TrimError) as error:
        print(f"model bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
