"""gm/ID table reader."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .sweep import COLUMNS

# Columns that must be positive, and those interpolated on a log scale
POSITIVE = ("l_um", "gm_id_per_v", "id_per_w_ua_per_um", "gm_gds", "ft_ghz", "cgg_per_w_ff_per_um", "vdsat_v")
LOGARITHMIC = ("id_per_w_ua_per_um", "ft_ghz")

# Tolerance in um for a length to count as one of the table's
SAME_LENGTH = 1e-9


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Curve:
    """One length of a table, every column against Vgs."""

    length: float
    columns: dict

    @property
    def vgs(self):
        return self.columns["vgs_v"]

    def at(self, column, vgs):
        """Interpolate one column at a Vgs inside the curve."""
        values = self.columns[column]
        if column in LOGARITHMIC:
            return float(np.exp(np.interp(vgs, self.vgs, np.log(values))))
        return float(np.interp(vgs, self.vgs, values))

    def window(self, low, high):
        """Return the curve cut to Vgs from low to high, with rows interpolated at both ends."""
        inside = (self.vgs > low) & (self.vgs < high)
        columns = {}
        for column, values in self.columns.items():
            ends = [self.at(column, low)], [self.at(column, high)]
            columns[column] = np.concatenate((ends[0], values[inside], ends[1]))
        return Curve(self.length, columns)

    def crossings(self, column, target):
        """Return every Vgs at which the interpolated column equals target, in rising order."""
        values = self.columns[column]
        if column in LOGARITHMIC:
            values, target = np.log(values), math.log(target)
        found = []
        for index in range(len(values) - 1):
            low, high = values[index], values[index + 1]
            if min(low, high) <= target <= max(low, high):
                if low == high:
                    found.append(float(self.vgs[index + 1]))
                else:
                    share = (target - low) / (high - low)
                    found.append(float(self.vgs[index] + share * (self.vgs[index + 1] - self.vgs[index])))
        return found


class Table:
    """One device's table at one corner, read from its file and checked."""

    def __init__(self, path, device, corner):
        self.path = Path(path)
        self.device = device
        self.corner = corner
        self.curves = read(self.path, device, corner)
        self.lengths = sorted(self.curves)

    def curve(self, length):
        """Return the curve at this length, a table's or one interpolated between the lengths around it."""
        lowest, highest = self.lengths[0], self.lengths[-1]
        if not lowest - SAME_LENGTH <= length <= highest + SAME_LENGTH:
            raise TableError(f"{self.path}: length {length:g} um is outside the table of {self.device} "
                             f"({lowest:g} to {highest:g} um)")
        for each in self.lengths:
            if abs(each - length) <= SAME_LENGTH:
                return self.curves[each]

        # Interpolate in log L between the two lengths around it at equal ID/W times L.
        # At equal ID/W times L both lengths are at nearly the same inversion level,
        # which follows the shift of the threshold with L far better than equal Vgs does.
        upper = next(each for each in self.lengths if each > length)
        lower = self.lengths[self.lengths.index(upper) - 1]
        below, above = self.curves[lower], self.curves[upper]
        level_below = np.log(below.columns["id_per_w_ua_per_um"] * lower)
        level_above = np.log(above.columns["id_per_w_ua_per_um"] * upper)
        shared = (level_below >= level_above[0]) & (level_below <= level_above[-1])
        if shared.sum() < 2:
            raise TableError(f"{self.path}: lengths {lower:g} and {upper:g} um share too little of their "
                             f"current range to interpolate {length:g} um")
        level = level_below[shared]
        vgs_above = np.interp(level, level_above, above.vgs)
        share = (math.log(length) - math.log(lower)) / (math.log(upper) - math.log(lower))
        columns = {}
        for column in COLUMNS:
            low = below.columns[column][shared]
            high = np.array([above.at(column, vgs) for vgs in vgs_above])
            if column in POSITIVE and column != "vdsat_v":
                columns[column] = np.exp(np.log(low) + share * (np.log(high) - np.log(low)))
            else:
                columns[column] = low + share * (high - low)
        columns["l_um"] = np.full(len(level), length)
        return Curve(length, columns)


def read(path, device, corner):
    """Return {length: Curve} of a table file, or raise TableError naming the file and line."""
    if not path.is_file():
        raise TableError(f"{path}: no such table; run make tables")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as problem:
        raise TableError(f"{path}: cannot read: {problem}") from None

    # Check the two comment lines and the column names
    if len(lines) < 4:
        raise TableError(f"{path}: {len(lines)} lines, too short for a table")
    if not lines[0].startswith("#"):
        raise TableError(f"{path}:1: no heading comment; not a table of the sweep")
    if not lines[1].startswith(f"# {device} at {corner} ("):
        raise TableError(f"{path}:2: not the table of {device} at {corner}: '{lines[1]}'")
    names = lines[2].split(",")
    missing = [column for column in COLUMNS if column not in names]
    if missing:
        raise TableError(f"{path}:3: no column {missing[0]}")
    if names != list(COLUMNS):
        raise TableError(f"{path}:3: columns {lines[2]}, expected {','.join(COLUMNS)}")

    # Read the rows, every value a finite number and the positive ones above zero
    blocks = {}
    order = []
    for number, line in enumerate(lines[3:], 4):
        words = line.split(",")
        if len(words) != len(COLUMNS):
            raise TableError(f"{path}:{number}: {len(words)} values, expected {len(COLUMNS)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            bad = next(word for word in words if not is_number(word))
            raise TableError(f"{path}:{number}: not a number: '{bad}'") from None
        row = dict(zip(COLUMNS, values))
        for column, value in row.items():
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: {column} is {value}, not a finite number")
            if column in POSITIVE and value <= 0:
                raise TableError(f"{path}:{number}: {column} is {value:g}, not positive")

        # Keep lengths in rising order, each a block of rising Vgs and current density
        length = row["l_um"]
        if length not in blocks:
            if order and length < order[-1]:
                raise TableError(f"{path}:{number}: length {length:g} um after {order[-1]:g} um, "
                                 f"not in rising order")
            order.append(length)
            blocks[length] = []
        elif length != order[-1]:
            raise TableError(f"{path}:{number}: length {length:g} um again after {order[-1]:g} um")
        block = blocks[length]
        if block:
            previous = block[-1]
            if row["vgs_v"] <= previous["vgs_v"]:
                raise TableError(f"{path}:{number}: Vgs {row['vgs_v']:g} V does not rise "
                                 f"from {previous['vgs_v']:g} V")
            if row["id_per_w_ua_per_um"] <= previous["id_per_w_ua_per_um"]:
                raise TableError(f"{path}:{number}: ID/W {row['id_per_w_ua_per_um']:g} uA/um does not rise "
                                 f"with Vgs from {previous['id_per_w_ua_per_um']:g} uA/um")
        block.append(row)

    curves = {}
    for length, rows in blocks.items():
        if len(rows) < 2:
            raise TableError(f"{path}: length {length:g} um has {len(rows)} row, at least 2 needed")
        columns = {column: np.array([row[column] for row in rows]) for column in COLUMNS}
        curves[length] = Curve(length, columns)
    if not curves:
        raise TableError(f"{path}: no rows")
    return curves


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


class Tables:
    """The tables in one folder, read when first asked for."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.loaded = {}

    def get(self, device, corner):
        key = (device, corner)
        if key not in self.loaded:
            self.loaded[key] = Table(self.folder / f"{device}_{corner}.csv", device, corner)
        return self.loaded[key]
