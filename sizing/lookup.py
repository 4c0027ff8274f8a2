"""gm/ID table lookup"""

import argparse
import bisect
import functools
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("l_um", "vds", "vgs", "id_per_um", "gm_id", "gm_gds", "ft_hz", "cgg_per_um", "vth")
TABLES = Path(__file__).parent / "tables"


class TableError(Exception):
    pass


class Table:
    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise TableError(f"{self.path}: table not found")

        # read rows, skipping comment lines
        header, rows = None, []
        for number, line in enumerate(self.path.read_text().splitlines(), start=1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = [field.strip() for field in text.split(",")]
            if header is None:
                header = fields
                missing = [name for name in COLUMNS if name not in header]
                if missing:
                    raise TableError(f"{self.path}:{number}: header lacks {', '.join(missing)}")
                continue
            if len(fields) != len(header):
                raise TableError(f"{self.path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise TableError(f"{self.path}:{number}: not a number in {text!r}") from None
            if not np.all(np.isfinite(values)):
                raise TableError(f"{self.path}:{number}: non-finite value")
            rows.append(values)
        if not rows:
            raise TableError(f"{self.path}: no data rows")

        # group into curves of one length and drain voltage
        data = np.array(rows)
        index = {name: header.index(name) for name in COLUMNS}
        self.curves = {}
        for key in sorted({(row[index["l_um"]], row[index["vds"]]) for row in rows}):
            selected = data[(data[:, index["l_um"]] == key[0]) & (data[:, index["vds"]] == key[1])]
            selected = selected[np.argsort(selected[:, index["vgs"]])]
            if len(selected) < 2 or np.any(np.diff(selected[:, index["vgs"]]) <= 0):
                raise TableError(f"{self.path}: curve at L={key[0]:g} vds={key[1]:g} needs two or more distinct vgs")
            self.curves[key] = {name: selected[:, column] for name, column in index.items()}
        self.lengths = sorted({key[0] for key in self.curves})
        self.drain_voltages = sorted({key[1] for key in self.curves})
        for length in self.lengths:
            for vds in self.drain_voltages:
                if (length, vds) not in self.curves:
                    raise TableError(f"{self.path}: no curve at L={length:g} vds={vds:g}")

    def at_vgs(self, vgs, l_um, vds):
        return self._blend(l_um, vds, lambda curve: _on_curve(curve, "vgs", vgs, self.path))

    def at_gm_id(self, gm_id, l_um, vds):
        return self._blend(l_um, vds, lambda curve: _on_curve(curve, "gm_id", gm_id, self.path))

    def _blend(self, l_um, vds, pick):
        result = {}
        for (length, length_weight) in _weights(self.lengths, l_um, "L", self.path):
            for (drain, drain_weight) in _weights(self.drain_voltages, vds, "vds", self.path):
                point = pick(self.curves[(length, drain)])
                for name, value in point.items():
                    result[name] = result.get(name, 0.0) + length_weight * drain_weight * value
        result["l_um"], result["vds"] = float(l_um), float(vds)
        return result


def _weights(grid, value, label, path):
    for point in grid:
        if abs(point - value) <= 1e-9 * max(1.0, abs(point)):
            return [(point, 1.0)]
    if not grid[0] < value < grid[-1]:
        raise TableError(f"{path}: {label} = {value:g} is outside {grid[0]:g} to {grid[-1]:g}")
    upper = bisect.bisect_right(grid, value)
    low, high = grid[upper - 1], grid[upper]
    fraction = (value - low) / (high - low)
    return [(low, 1.0 - fraction), (high, fraction)]


def _on_curve(curve, name, target, path):
    values = curve[name]

    # search from the strong-inversion end
    # The pfet_01v8 model has a gm/ID bump near threshold, so a gm/ID can have
    # up to three solutions. The one at the highest VGS is returned.
    for index in reversed(range(len(values) - 1)):
        low, high = values[index], values[index + 1]
        if min(low, high) <= target <= max(low, high):
            fraction = 0.0 if low == high else (target - low) / (high - low)
            return {key: column[index] + fraction * (column[index + 1] - column[index])
                    for key, column in curve.items()}
    raise TableError(f"{path}: {name} = {target:g} is outside the table at "
                     f"L={curve['l_um'][0]:g} vds={curve['vds'][0]:g}")


@functools.lru_cache(maxsize=None)
def load(path):
    return Table(path)


def table(device, corner):
    return load(TABLES / f"{device}_{corner}.csv")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.lookup")
    parser.add_argument("table", help="table file, or device and corner such as pfet_01v8_tt")
    parser.add_argument("--l", type=float, required=True, help="length in um")
    parser.add_argument("--vds", type=float, required=True, help="|VDS| in V")
    choice = parser.add_mutually_exclusive_group(required=True)
    choice.add_argument("--gm-id", type=float)
    choice.add_argument("--vgs", type=float)
    options = parser.parse_args(argv)

    path = Path(options.table)
    if not path.suffix:
        path = TABLES / f"{options.table}.csv"
    try:
        lookup = load(path)
        if options.gm_id is not None:
            point = lookup.at_gm_id(options.gm_id, options.l, options.vds)
        else:
            point = lookup.at_vgs(options.vgs, options.l, options.vds)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in COLUMNS:
        print(f"{name} = {point[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
