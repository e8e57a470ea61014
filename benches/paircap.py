"""Pair capacitance mismatch."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import paircap_deck  # noqa: E402
from cells import table  # noqa: E402

# Match a capacitance line with any value, so that a garbled value is caught
FIGURE = re.compile(r"^\s*(cap_ff_[a-z]{2}_\w+)\s*=\s*(.*?)\s*$", re.IGNORECASE)


class BenchError(Exception):
    pass


def read_capacitances(path):
    """Return {figure: fF} for every capacitance line of an ngspice log."""
    if not path.is_file():
        raise BenchError(f"no ngspice output {path}")
    try:
        text = path.read_text()
    except UnicodeDecodeError as problem:
        raise BenchError(f"{path}: not a text file ({problem})") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match.groups()
        name = name.lower()

        # Refuse a value that is not one finite positive number
        try:
            value = float(word)
        except ValueError:
            raise BenchError(f"{path}:{number}: {name} has no number: '{word}'") from None
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"{path}:{number}: {name} is {word}, not a positive capacitance")
        if name in values and values[name] != value:
            raise BenchError(f"{path}:{number}: {name} is printed twice, as {values[name]} and {value}")
        values[name] = value
    return values


def mismatch_pct(first, second):
    """Return 100 |first - second| / their mean."""
    return 100 * abs(first - second) / ((first + second) / 2)


def cell_figures(cell, values, path):
    """Return the drain, gate and worse mismatch of one cell, in %."""
    names = {net: f"cap_ff_{net}_{cell}".lower() for net in ("da", "db", "ga", "gb")}
    missing = [name for name in names.values() if name not in values]
    if missing:
        raise BenchError(f"{path}: {cell}: no value for {', '.join(missing)}")
    drain = mismatch_pct(values[names["da"]], values[names["db"]])
    gate = mismatch_pct(values[names["ga"]], values[names["gb"]])
    return drain, gate, max(drain, gate)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Print the capacitance mismatch of each pair cell.")
    parser.add_argument("--log", help="ngspice output (default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("--table", default=str(table.TABLE), help="cell table")
    options = parser.parse_args(arguments)
    try:
        # Find the deck's output
        if options.log:
            path = Path(options.log)
        elif os.environ.get("SIGNOFF_DIR"):
            path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        else:
            raise BenchError("SIGNOFF_DIR is not set and no --log was given")

        # Compute every pair cell of the table before printing any
        cells = paircap_deck.pair_cells(options.table)
        values = read_capacitances(path)
        figures = {cell: cell_figures(cell, values, path) for cell in cells}
    except (BenchError, table.TableError) as problem:
        print(f"paircap: FAIL: {problem}", file=sys.stderr)
        return 1

    # Print the figures
    print(f"paircap: {len(figures)} cells from {path}", file=sys.stderr)
    for cell, (drain, gate, worse) in figures.items():
        print(f"drain_mismatch_pct_{cell} = {drain:.6g}")
        print(f"gate_mismatch_pct_{cell} = {gate:.6g}")
        print(f"mismatch_pct_{cell} = {worse:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
