"""Resistor array tap ratio error."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import common, resarray_deck  # noqa: E402
from cells import table  # noqa: E402

# Match a raw figure line with any value, so that a garbled value is caught
FIGURE = re.compile(r"^\s*((?:foot_v|head_v|current_ua|tap\d+_v|tap\d+_fraction)_\w+)\s*=\s*(.*?)\s*$", re.IGNORECASE)

# Largest difference between the deck's drawn fraction of a tap and the table's
STALE = 1e-9


def read_values(path):
    """Return {figure: value} for every raw figure line of an ngspice log, each one positive."""
    return common.read_figures(path, FIGURE, positive=("",))


def cell_figures(cell, array, values, path):
    """Return the printed figures of one cell: each tap's signed error, the worst and the total resistance."""
    taps = range(1, len(array.taps) + 1)
    names = [f"{raw}_{cell}".lower() for raw in ("foot_v", "head_v", "current_ua")]
    names += [f"tap{number}_{raw}_{cell}".lower() for number in taps for raw in ("v", "fraction")]
    missing = [name for name in names if name not in values]
    if missing:
        raise common.BenchError(f"{path}: {cell}: no value for {', '.join(missing)}")
    foot, head, current = (values[f"{raw}_{cell}".lower()] for raw in ("foot_v", "head_v", "current_ua"))
    if head <= foot:
        raise common.BenchError(f"{path}: {cell}: the head at {head:.6g} V is not above the foot at {foot:.6g} V")

    # Compare each tap's share of the string with its drawn fraction
    figures = {}
    for number, tap in zip(taps, array.taps):
        drawn = array.fraction(tap)
        printed = values[f"tap{number}_fraction_{cell}".lower()]
        if abs(printed - drawn) > STALE:
            raise common.BenchError(f"{path}: {cell}: the deck's T{number} lies at {printed:.10g} of the string, the table's at "
                                    f"{drawn:.10g}; write the deck again")
        share = (values[f"tap{number}_v_{cell}".lower()] - foot) / (head - foot)
        figures[f"tap{number}_error_pct_{cell}"] = 100 * (share / drawn - 1)
    worst = max(abs(value) for value in figures.values())
    return {f"ratio_error_pct_{cell}": worst, **figures, f"total_ohm_{cell}": (head - foot) / (current * 1e-6)}


def main(arguments=None):
    options = common.post_arguments("Print the worst tap ratio error and the total resistance of each resistor array.",
                                    arguments, table.TABLE)
    try:
        # Compute every resistor array of the table before printing any
        path = common.log_path(options.log)
        cells = resarray_deck.resarray_cells(options.table)
        values = read_values(path)
        figures = {}
        for cell, array in cells.items():
            figures.update(cell_figures(cell, array, values, path))
    except (common.BenchError, table.TableError) as problem:
        return common.fail("resarray", problem)

    # Print the figures
    print(f"resarray: {len(cells)} cells from {path}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
