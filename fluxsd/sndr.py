"""In-band SNDR of a modulator record"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from .waves import MeasureError

# A 7-term Blackman-Harris window (Albrecht) keeps its side lobes under -180 dB. The 4-term one let the
# shaped noise and the tone's own side lobes into the band, and read a second-order loop 1.5 to 3.5 dB low.
COEFFICIENTS = (0.27105140069342, 0.43329793923448, 0.21812299954311, 0.06592544638803,
                0.01081174209837, 0.00077658482522, 0.00001388721735)

# bins either side of a peak that hold its main lobe of 7 bins, plus one for a tone off a bin centre
SPREAD = 8


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")

    # parse one sample a line
    samples = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}, line {number}: {text[:40]!r} is not one number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}, line {number}: {text!r} is not finite")
        samples.append(value)
    if not samples:
        raise MeasureError(f"{path}: no samples")
    return np.array(samples)


def window(count):
    phase = 2 * np.pi * np.arange(count) / count
    return sum((-1) ** order * weight * np.cos(order * phase) for order, weight in enumerate(COEFFICIENTS))


def spectrum(samples):
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window(count))) ** 2

    # fold the negative frequencies onto every bin but DC and Nyquist
    power[1:(count + 1) // 2] *= 2
    return power


def sndr_db(samples, rate, band=10e3, tone=1e3):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) == 0:
        raise MeasureError("the record holds no samples")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("the record holds a sample that is not finite")
    if not 0 < tone < band <= rate / 2:
        raise ValueError(f"need 0 < tone ({tone:g} Hz) < band ({band:g} Hz) <= rate/2 ({rate / 2:g} Hz)")
    count = len(samples)
    resolution = rate / count
    edge = int(math.floor(band / resolution + 1e-9))
    nearest = int(round(tone / resolution))
    if nearest - 2 - SPREAD <= SPREAD + 1 or nearest + 2 + SPREAD > edge:
        raise MeasureError(f"{count} samples at {rate:g} Hz give {resolution:.4g} Hz bins, too coarse to part "
                           f"the {tone:g} Hz tone from DC and from the {band:g} Hz band edge")
    power = spectrum(samples)

    # find the tone's peak near its nominal bin
    peak = nearest - 2 + int(np.argmax(power[nearest - 2:nearest + 3]))
    tone_bins = np.arange(peak - SPREAD, peak + SPREAD + 1)

    # keep the band without the DC lobe and the tone
    counted = np.zeros(len(power), dtype=bool)
    counted[SPREAD + 1:edge + 1] = True
    counted[tone_bins] = False

    # The noise under the tone is taken as the mean of as many noise bins on each side, so that a short
    # record is not flattered by the bins the tone hides.
    beside = np.zeros_like(counted)
    beside[max(peak - 3 * SPREAD - 1, 0):peak + 3 * SPREAD + 2] = True
    beside &= counted
    hidden = len(tone_bins) * power[beside].mean()

    signal = power[tone_bins].sum() - hidden
    noise = power[counted].sum() + hidden
    if not signal > 0 or not noise > 0:
        raise MeasureError(f"no tone stands above the noise at {tone:g} Hz")
    return 10 * math.log10(signal / noise)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fluxsd.sndr", description="in-band SNDR of a modulator record")
    parser.add_argument("record", help="text file with one sample a line (bits or decimator words)")
    parser.add_argument("--rate", type=float, required=True, help="sample rate, Hz")
    parser.add_argument("--band", type=float, default=10e3, help="band edge, Hz")
    parser.add_argument("--tone", type=float, default=1e3, help="tone frequency, Hz")
    options = parser.parse_args(argv)
    try:
        print(f"sndr: reading {options.record}", file=sys.stderr)
        samples = read_record(options.record)
        print(f"sndr: {len(samples)} samples at {options.rate:g} Hz", file=sys.stderr)
        value = sndr_db(samples, options.rate, options.band, options.tone)
    except (MeasureError, ValueError) as error:
        print(f"sndr: error: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
