"""Waveform files"""

import math
import os
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


class Waves(dict):
    def __init__(self, path, columns):
        super().__init__(columns)
        self.path = Path(path)
        self.scale = next(iter(columns))

    def column(self, name):
        key = name.lower()
        if key not in self:
            raise MeasureError(f"{self.path}: no column {name!r} (columns: {', '.join(self)})")
        return self[key]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    lines = path.read_text(errors="replace").splitlines()

    # parse header
    if not lines or not lines[0].strip():
        raise MeasureError(f"{path}: empty file or missing header line")
    names = [name.lower() for name in lines[0].split()]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: repeated vector name {', '.join(repeated)} in header "
                           "(wrdata writes a complex vector as two columns, so write real() and imag())")
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise MeasureError(f"{path}: header line holds a number ({name}), expected vector names")

    # parse rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: non-finite value")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")

    data = np.array(rows)
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: {names[0]} does not increase on every row")
    return Waves(path, {name: data[:, index] for index, name in enumerate(names)})


def interp(x, xp, fp):
    x = np.asarray(x, dtype=float)
    if np.any(x < xp[0]) or np.any(x > xp[-1]):
        raise MeasureError(f"interpolation point outside {xp[0]:.6g} to {xp[-1]:.6g}")
    return np.interp(x, xp, fp)


def crossings(x, y, level, direction):
    if direction not in ("rising", "falling"):
        raise ValueError(f"direction must be rising or falling, not {direction!r}")
    offset = np.asarray(y, dtype=float) - level
    before, after = offset[:-1], offset[1:]
    if direction == "rising":
        hits = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        hits = np.nonzero((before > 0) & (after <= 0))[0]

    # interpolate each crossing
    fraction = before[hits] / (before[hits] - after[hits])
    return x[hits] + fraction * (x[hits + 1] - x[hits])


def half_supply(data, vdd=None):
    if "v(vdd)" in data:
        return data["v(vdd)"] / 2
    if vdd is None:
        vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        raise MeasureError(f"{data.path}: no v(vdd) column and SIGNOFF_VDD is not set, so the clock threshold is unknown")
    try:
        level = float(vdd) / 2
    except ValueError:
        raise MeasureError(f"supply voltage {vdd!r} is not a number") from None
    if not level > 0:
        raise MeasureError(f"supply voltage {vdd!r} is not positive")
    return level


def at(x, xp, level):
    return interp(x, xp, level) if np.ndim(level) else np.full(np.shape(x), level, dtype=float)


def window(x, y, start, stop):
    inside = (x > start) & (x < stop)
    points = np.concatenate(([start], x[inside], [stop]))
    values = np.concatenate(([interp(start, x, y)], y[inside], [interp(stop, x, y)]))
    return points, values


def trapezoid(x, y):
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2))


def write(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in data:
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")
