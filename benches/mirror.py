"""Current mirror ratio error."""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import common, mirror_deck  # noqa: E402
from benches.common import BenchError  # noqa: E402
from cells import table  # noqa: E402

RAW = ("iref_ua", "iout_ua", "vin_v", "vc_v", "vx_v", "vdsat_mirror_v", "vdsat_cascode_v", "gm_id")
LEVELS = ("vin_v", "vc_v", "vx_v")
SUPPLY = "supply_v"

# Match a raw figure line with any value, so that a garbled value is caught
FIGURE = re.compile(rf"^\s*({SUPPLY}|(?:{'|'.join(RAW)}|vy\d+_v)_\w+)\s*=\s*(.*?)\s*$", re.IGNORECASE)

# Largest difference between the deck's I_ref and the table's, relative
STALE = 1e-6


def output_levels(mirror):
    """The raw names of the output units' nodes Y1 to YN."""
    return tuple(f"vy{unit}_v" for unit in range(1, mirror.ratio + 1))


def read_values(path):
    """Return {figure: value} for every raw figure line of an ngspice log, each one positive."""
    return common.read_figures(path, FIGURE, positive=("",))


def cell_figures(cell, mirror, values, path):
    """Return the printed figures of one cell, nan where its operating point lies outside the supply."""
    outputs = output_levels(mirror)
    names = [f"{raw}_{cell}".lower() for raw in RAW + outputs]
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{path}: {cell}: no value for {', '.join(missing)}")
    raw = dict(zip(RAW + outputs, (values[name] for name in names)))

    # Refuse a deck written from another table
    expected = mirror.reference_current * 1e6
    if abs(raw["iref_ua"] / expected - 1) > STALE:
        raise BenchError(f"{path}: {cell}: the deck fed {raw['iref_ua']:.6g} uA, the table gives "
                         f"{expected:.6g} uA; write the deck again")

    # Refuse an operating point that the supply cannot give, which an ideal source can force
    outside = [level for level in LEVELS + outputs if raw[level] >= values[SUPPLY]]
    if outside:
        print(f"mirror: {cell}: {', '.join(f'{level} = {raw[level]:.6g}' for level in outside)} from the rail, "
              f"beyond the supply of {values[SUPPLY]:.6g} V, so its figures are nan", file=sys.stderr)
        names = ("ratio_error_pct", "ratio_error_signed_pct", "margin_mirror_mv", "margin_cascode_mv", "margin_mv")
        return {f"{name}_{cell}": math.nan for name in names}

    # Compare the output with N times the input
    error = 100 * (raw["iout_ua"] / (mirror.ratio * raw["iref_ua"]) - 1)

    # Take the worst unit of each device's headroom
    nodes = [raw["vx_v"]] + [raw[level] for level in outputs]
    mirror_margin = 1000 * (min(nodes) - raw["vdsat_mirror_v"])
    cascode_margin = 1000 * (raw["vin_v"] - max(nodes) - raw["vdsat_cascode_v"])
    return {
        f"ratio_error_pct_{cell}": abs(error),
        f"ratio_error_signed_pct_{cell}": error,
        f"margin_mirror_mv_{cell}": mirror_margin,
        f"margin_cascode_mv_{cell}": cascode_margin,
        f"margin_mv_{cell}": min(mirror_margin, cascode_margin),
    }


def main(arguments=None):
    options = common.post_arguments("Print the ratio error and headroom of each mirror cell.", arguments, table.TABLE)
    try:
        # Compute every mirror cell of the table before printing any
        path = common.log_path(options.log)
        cells = mirror_deck.mirror_cells(options.table)
        values = read_values(path)
        if SUPPLY not in values:
            raise BenchError(f"{path}: no value for {SUPPLY}")
        figures = {}
        for cell, mirror in cells.items():
            figures.update(cell_figures(cell, mirror, values, path))
    except (BenchError, table.TableError) as problem:
        return common.fail("mirror", problem)

    # Print the figures
    print(f"mirror: {len(cells)} cells from {path}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
