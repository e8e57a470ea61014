"""pnp array delta VBE."""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import pnparray_deck  # noqa: E402
from benches.common import (BenchError, TEMPERATURE_TOLERANCE, THERMAL, ZERO_CELSIUS, corner_temperature, fail,  # noqa: E402
                            log_path, read_figures)
from cells import table  # noqa: E402

RAW = ("veb1_mv", "veb8_mv", "dvbe_mv")
TEMPERATURE = "temp_c"

# Match a raw figure line with any value, so that a garbled value is caught
FIGURE = re.compile(rf"^\s*({TEMPERATURE}|(?:{'|'.join(RAW)})_\w+)\s*=\s*(.*?)\s*$", re.IGNORECASE)


def read_values(path):
    """Return {figure: value} for every raw figure line of an ngspice log, each emitter voltage positive."""
    return read_figures(path, FIGURE, positive=("veb",), meaning="a forward-biased junction")


def deck_temperature(values, corner, path):
    """The deck's temperature in C, which must be the corner's."""
    if TEMPERATURE not in values:
        raise BenchError(f"{path}: no value for {TEMPERATURE}")
    found = values[TEMPERATURE]
    if abs(found - corner) > TEMPERATURE_TOLERANCE:
        raise BenchError(f"{path}: the deck ran at {found:g} C where the corner gives {corner:g} C")
    return found


def hand_mv(celsius, ratio):
    """(kT/q) ln(ratio) in mV at a temperature in C."""
    return 1000 * THERMAL * (celsius + ZERO_CELSIUS) * math.log(ratio)


def cell_figures(cell, array, values, celsius, path):
    """Return delta VBE, its hand figure and the error of one cell."""
    names = [f"{raw}_{cell}".lower() for raw in RAW]
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{path}: {cell}: no value for {', '.join(missing)}")
    veb1, veb8, dvbe = (values[name] for name in names)

    # Refuse a difference that the two voltages do not give
    if abs(veb1 - veb8 - dvbe) > 1e-6 * max(veb1, veb8):
        raise BenchError(f"{path}: {cell}: dvbe_mv {dvbe:g} is not veb1_mv {veb1:g} less veb8_mv {veb8:g}")
    hand = hand_mv(celsius, array.ratio)
    error = 100 * (dvbe / hand - 1)
    return {"dvbe_mv": dvbe, "hand_mv": hand, "error_signed_pct": error, "error_pct": abs(error)}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Print delta VBE of each pnp array cell against (kT/q) ln N.")
    parser.add_argument("--log", help="ngspice output (default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("--table", default=str(table.TABLE), help="cell table")
    parser.add_argument("--temp", help="the corner's temperature in C (default: $SIGNOFF_TEMP)")
    options = parser.parse_args(arguments)
    try:
        path = log_path(options.log)

        # Compute every pnp array cell of the table before printing any
        cells = pnparray_deck.pnparray_cells(options.table)
        corner = corner_temperature(options.temp)
        values = read_values(path)
        celsius = deck_temperature(values, corner, path)
        figures = {cell: cell_figures(cell, array, values, celsius, path) for cell, array in cells.items()}
    except (BenchError, table.TableError) as problem:
        return fail("pnparray", problem)

    # Print the figures and the worst cell
    worst = max(figures, key=lambda cell: figures[cell]["error_pct"])
    print(f"pnparray: {len(figures)} cells from {path} at {celsius:g} C", file=sys.stderr)
    for cell, found in figures.items():
        print(f"pnparray: {cell} delta VBE {found['dvbe_mv']:.4f} mV, hand {found['hand_mv']:.4f} mV, "
              f"error {found['error_signed_pct']:+.3f} %", file=sys.stderr)
        for figure, value in found.items():
            print(f"{figure}_{cell} = {value:.6g}")
    print(f"pnparray: worst {worst}", file=sys.stderr)
    print(f"error_pct_worst = {figures[worst]['error_pct']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
