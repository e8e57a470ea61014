"""Switch charge injection ratio."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import switchinj_deck  # noqa: E402
from cells import table  # noqa: E402

# Match a figure line with any value, so that a garbled value is caught
FIGURE = re.compile(r"^\s*((?:charge_fc|ron_ohm)_\w+)\s*=\s*(.*?)\s*$", re.IGNORECASE)


class BenchError(Exception):
    pass


def read_figures(path):
    """Return {figure: value} for every charge and on-resistance line of an ngspice log."""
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

        # Refuse a value that is no finite number, an on-resistance that is not positive, or a second value
        try:
            value = float(word)
        except ValueError:
            raise BenchError(f"{path}:{number}: {name} has no number: '{word}'") from None
        if not math.isfinite(value):
            raise BenchError(f"{path}:{number}: {name} is {word}, not a finite number")
        if name.startswith("ron_ohm_") and value <= 0:
            raise BenchError(f"{path}:{number}: {name} is {word}, not a positive resistance")
        if name in values:
            raise BenchError(f"{path}:{number}: {name} is printed twice")
        values[name] = value
    return values


def charge(values, cell, path):
    """Return the charge of one cell in fC, after checking that both its figures are there."""
    names = [f"charge_fc_{cell}".lower(), f"ron_ohm_{cell}".lower()]
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{path}: {cell}: no value for {', '.join(missing)}")
    return values[names[0]]


def ratio(with_dummies, without):
    """Return |with| / |without|, the fraction of the charge that the dummies leave."""
    return abs(with_dummies) / abs(without)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Print the charge injection ratio of each switch with and without dummies.")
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

        # Require every switch cell of the table before printing any ratio
        cells = switchinj_deck.switch_cells(options.table)
        pairs = switchinj_deck.twins(cells)
        if not pairs:
            raise BenchError(f"{options.table}: no switch cell has a twin with -dummies 0")
        values = read_figures(path)
        charges = {cell: charge(values, cell, path) for cell in cells}
        ratios = {}
        for cell, bare in pairs.items():
            if charges[bare] == 0:
                raise BenchError(f"{path}: {bare} injects no charge, so the ratio of {cell} to it has no value")
            ratios[cell] = ratio(charges[cell], charges[bare])
    except (BenchError, table.TableError) as problem:
        print(f"switchinj: FAIL: {problem}", file=sys.stderr)
        return 1

    # Print the ratios
    print(f"switchinj: {len(charges)} cells from {path}", file=sys.stderr)
    for cell, value in ratios.items():
        print(f"switchinj: {cell} {charges[cell]:+.4f} fC, {pairs[cell]} {charges[pairs[cell]]:+.4f} fC", file=sys.stderr)
        print(f"ratio_{cell} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
