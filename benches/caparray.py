"""Capacitor array ratio error and DNL."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import caparray_deck  # noqa: E402
from benches.common import BenchError, fail, log_path, post_arguments, read_capacitances  # noqa: E402
from cells import table  # noqa: E402

# Cells of the locked rows cap_ratio_s ... cap_dnl_l
SIZES = {
    "s": "caparray_binary_small",
    "m": "caparray_binary_medium",
    "l": "caparray_binary_large",
}
BINARY = (32, 16, 8, 4, 2, 1)

def lookup(values, names, path, cell):
    """Return the values of the names given, or name the missing ones."""
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{path}: {cell}: no value for {', '.join(missing)}")
    return [values[name] for name in names]


def bit_capacitances(cell, values, path):
    """Return [C_0, ..., C_5] of one binary array in fF."""
    names = [f"cap_ff_t{bit}_{cell}" for bit in range(len(BINARY))]
    return lookup(values, names, path, cell)


def ratio_errors_pct(capacitances):
    """Return |(C_k / C_0) / 2^k - 1| in % for k = 1 ... 5."""
    unit = capacitances[0]
    return [100 * abs(capacitance / unit / 2 ** bit - 1) for bit, capacitance in enumerate(capacitances) if bit]


def dnl_steps_lsb(capacitances):
    """Return the DNL of each code step 1 ... 63, in LSB of the weights normalised to 63."""
    codes = 2 ** len(capacitances)
    lsb = sum(capacitances) / (codes - 1)
    weights = [capacitance / lsb for capacitance in capacitances]

    # Sum the weights of each code's bits
    outputs = [sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in range(codes)]
    return [outputs[code] - outputs[code - 1] - 1 for code in range(1, codes)]


def check_sizes(cells):
    """Refuse a table whose arrays of the three sizes are missing or differ."""
    for size, cell in SIZES.items():
        if cell not in cells:
            raise BenchError(f"size {size}: the cell table has no caparray cell {cell}")
        if cells[cell].floating or cells[cell].weights != BINARY:
            raise BenchError(f"size {size}: {cell} is not a grounded array of weights {' '.join(map(str, BINARY))}")


def array_figures(size, cell, values, path):
    """Return the printed figures of one binary array."""
    capacitances = bit_capacitances(cell, values, path)
    errors = ratio_errors_pct(capacitances)
    steps = dnl_steps_lsb(capacitances)

    # Report the lowest code of equal worst steps, not one that rounding favours
    largest = max(abs(step) for step in steps)
    code = next(code for code, step in enumerate(steps, 1) if abs(step) > largest - 1e-9)
    worst = steps[code - 1]

    # Collect the bits' figures and the worst of each
    figures = {f"ratio_error_pct_t{bit}_{size}": error for bit, error in enumerate(errors, 1)}
    figures[f"ratio_error_pct_{size}"] = max(errors)
    figures[f"dnl_lsb_{size}"] = abs(worst)
    figures[f"dnl_signed_lsb_{size}"] = worst
    figures[f"dnl_code_{size}"] = code
    return figures


def mismatch_pct(first, second):
    """Return 100 |first - second| / their mean."""
    return 100 * abs(first - second) / ((first + second) / 2)


def pair_figures(cell, array, values, path):
    """Return the printed figures of one floating pair."""
    net = array.bottom.lower()
    names = [f"cap_ff_{net}_t1_{cell}", f"cap_ff_{net}_t0_{cell}",
             f"cap_ff_{net}_g_{cell}", f"cap_ff_t1_g_{cell}", f"cap_ff_t0_g_{cell}"]
    first, second, bottom, top1, top0 = lookup(values, names, path, cell)
    return {
        f"pair_cap_ff_t1_{cell}": first,
        f"pair_cap_ff_t0_{cell}": second,
        f"pair_mismatch_pct_{cell}": mismatch_pct(first, second),
        f"bottom_ground_ff_{cell}": bottom,
        f"top_ground_ff_t1_{cell}": top1,
        f"top_ground_ff_t0_{cell}": top0,
    }


def pair_cells(cells):
    """Return the floating cells of two equal weights."""
    return [cell for cell, array in cells.items()
            if array.floating and len(array.weights) == 2 and len(set(array.weights)) == 1]


def main(arguments=None):
    options = post_arguments("Print the ratio error and DNL of each capacitor array.", arguments, table.TABLE)
    try:
        path = log_path(options.log)

        # Compute every figure before printing any
        cells = caparray_deck.caparray_cells(options.table)
        check_sizes(cells)
        pairs = pair_cells(cells)
        values = read_capacitances(path)

        # Require every figure of every cell that the deck measures
        for cell, array in cells.items():
            lookup(values, caparray_deck.figure_names(cell, array), path, cell)
        figures = {}
        for size, cell in SIZES.items():
            figures.update(array_figures(size, cell, values, path))
        for cell in pairs:
            figures.update(pair_figures(cell, cells[cell], values, path))
    except (BenchError, table.TableError) as problem:
        return fail("caparray", problem)

    # Print the figures
    print(f"caparray: {len(SIZES)} arrays and {len(pairs)} pairs from {path}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
