# Datasheet plots
# This script generated doc/spectrum.png, doc/settling.png and doc/trim.png from the model bench
# runs of `make spectra` under build/records/spectra.

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fluxsd import blocks, model, settle, sndr, waves  # noqa: E402

RECORDS = blocks.ROOT / "build" / "records" / "spectra" / "spec" / "model"
DOC = blocks.ROOT / "doc"
CORNERS = {"tt": "1.8", "ss_cold": "1.62", "ss_hot": "1.62", "ff_hot": "1.98"}


def figure_of(folder, name):
    values = blocks.figures((folder / "command.log").read_text())
    if name not in values:
        raise SystemExit(f"plots: {folder}/command.log has no {name}")
    return values[name]


def spectrum(folders):
    """Output spectrum at the corner with the lowest SNDR."""
    worst = min(folders, key=lambda corner: figure_of(folders[corner], "sndr_db"))
    samples = sndr.read_record(folders[worst] / "spectrum" / "record.txt")
    power = sndr.spectrum(samples)
    reference = power.max()
    frequency = np.arange(len(power)) * model.CLOCK_HZ / len(samples)
    level = 10 * np.log10(np.maximum(power / reference, 1e-30)) - 6.02
    print(f"plots: spectrum at {worst}, {len(samples)} samples")
    fig, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.semilogx(frequency[1:], level[1:], linewidth=0.6, color="#1f4e9c")
    axis.axvline(10e3, color="#888888", linestyle="--", linewidth=0.8)
    axis.set_xlim(frequency[1], model.CLOCK_HZ / 2)
    axis.set_ylim(-180, 5)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Level (dBFS)")
    axis.set_title(f"Model output, -6 dBFS 1 kHz tone, {worst}: SNDR {figure_of(folders[worst], 'sndr_db'):.1f} dB",
                   fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    fig.tight_layout()
    fig.savefig(DOC / "spectrum.png")


def settling(folders):
    """The largest step of the first integrator at every corner."""
    fig, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, folder in folders.items():
        data = waves.read(folder / "settle.txt")
        time = data.column("time")
        level = waves.half_supply(data, CORNERS[corner])
        difference = data.column("v(xdut.x1p)") - data.column("v(xdut.x1n)")
        start, end = settle.active_phases(time, data.column("v(clk)"), level)[0]
        chosen = (time >= start) & (time <= end)
        axis.plot((time[chosen] - start) * 1e9, difference[chosen] * 1e3, linewidth=0.9, label=corner)
    axis.set_xlabel("Time from the falling clock edge (ns)")
    axis.set_ylabel("x1p - x1n (mV)")
    axis.set_title("First integrator, largest step, extracted (model bench's settling run)", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(DOC / "settling.png")


def trim_codes(folder):
    """Offset and gain error of the model at tt against each trim code."""
    params = model.read_params(folder / "params.txt")
    binary = model.build()
    work = blocks.ROOT / "build" / "records" / "trim_codes"
    offsets, gains = [], []
    codes = range(-31, 32, 2)
    for code in codes:
        offsets.append(1e3 * model.read_dc(params, work / f"ofs{code}", 0.0, ofs=code, binary=binary))
    steps = range(-15, 16)
    for code in steps:
        high = model.read_dc(params, work / f"gain{code}_high", 0.125, gain=code, binary=binary)
        low = model.read_dc(params, work / f"gain{code}_low", -0.125, gain=code, binary=binary)
        gains.append(100 * ((high - low) / 0.25 - 1))
    fig, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.0), dpi=100)
    left.plot(list(codes), offsets, marker=".", linewidth=0.8)
    left.set_xlabel("Offset code (sign and magnitude)")
    left.set_ylabel("Offset (mV)")
    left.grid(True, linewidth=0.3)
    right.plot(list(steps), gains, marker=".", linewidth=0.8, color="#a0522d")
    right.set_xlabel("Gain code (sign and magnitude)")
    right.set_ylabel("Gain error (%)")
    right.grid(True, linewidth=0.3)
    fig.suptitle("Model at tt, steps from the block simulations", fontsize=9)
    fig.tight_layout()
    fig.savefig(DOC / "trim.png")


def main():
    folders = {}
    for corner in CORNERS:
        found = sorted(path for path in RECORDS.glob(f"{corner}*") if (path / "command.log").is_file()
                       and "sample" not in path.name)
        if found:
            folders[corner] = found[0]
    missing = [corner for corner in CORNERS if corner not in folders]
    if missing:
        raise SystemExit(f"plots: no model bench run at {', '.join(missing)} under {RECORDS}; run make spectra")
    spectrum(folders)
    settling(folders)
    trim_codes(folders["tt"])
    print(f"plots: wrote {DOC / 'spectrum.png'}, {DOC / 'settling.png'} and {DOC / 'trim.png'}")


if __name__ == "__main__":
    main()
