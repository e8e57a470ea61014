"""Switch charge injection ratio."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import common, switchinj_deck  # noqa: E402
from benches.common import BenchError  # noqa: E402
from cells import table  # noqa: E402

# Match a figure line with any value, so that a garbled value is caught
FIGURE = re.compile(r"^\s*((?:charge_fc|ron_ohm)_\w+)\s*=\s*(.*?)\s*$", re.IGNORECASE)


def read_figures(path):
    """Return {figure: value} for every charge and on-resistance line of an ngspice log."""
    return common.read_figures(path, FIGURE, positive=("ron_ohm_",), meaning="a positive resistance")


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
    options = common.post_arguments("Print the charge injection ratio of each switch with and without dummies.",
                                    arguments, table.TABLE)
    try:
        # Require every switch cell of the table before printing any ratio
        path = common.log_path(options.log)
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
        return common.fail("switchinj", problem)

    # Print the ratios
    print(f"switchinj: {len(charges)} cells from {path}", file=sys.stderr)
    for cell, value in ratios.items():
        print(f"switchinj: {cell} {charges[cell]:+.4f} fC, {pairs[cell]} {charges[pairs[cell]]:+.4f} fC", file=sys.stderr)
        print(f"ratio_{cell} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
