"""Pair capacitance mismatch."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import paircap_deck  # noqa: E402
from benches.common import BenchError, fail, log_path, post_arguments, read_capacitances  # noqa: E402
from cells import table  # noqa: E402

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
    options = post_arguments("Print the capacitance mismatch of each pair cell.", arguments, table.TABLE)
    try:
        path = log_path(options.log)

        # Compute every pair cell of the table before printing any
        cells = paircap_deck.pair_cells(options.table)
        values = read_capacitances(path)
        figures = {cell: cell_figures(cell, values, path) for cell in cells}
    except (BenchError, table.TableError) as problem:
        return fail("paircap", problem)

    # Print the figures
    print(f"paircap: {len(figures)} cells from {path}", file=sys.stderr)
    for cell, (drain, gate, worse) in figures.items():
        print(f"drain_mismatch_pct_{cell} = {drain:.6g}")
        print(f"gate_mismatch_pct_{cell} = {gate:.6g}")
        print(f"mismatch_pct_{cell} = {worse:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
