"""pnp array deck writer."""

import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import common  # noqa: E402
from cells import table  # noqa: E402

DEVICES = ("pnp_05v5_W0p68L0p68", "pnp_05v5_W3p40L3p40")

# Emitter current of each group: the bias core's 5 uA in the large
# device, and the same current density in the small one, whose emitter
# has 0.68 x 0.68 um against 3.40 x 3.40 um
CURRENT = {"pnp_05v5_W3p40L3p40": 5e-6, "pnp_05v5_W0p68L0p68": 5e-6 * (0.68 / 3.40) ** 2}


@dataclass(frozen=True)
class Array:
    """One pnp array cell of the table: its device and the unit count of its larger group."""

    device: str
    ratio: int


def parse(cell, options):
    """Return the Array of one pnparray line, or raise TableError."""
    device = options.get("device", "")
    if device not in DEVICES:
        raise table.TableError(f"{cell}: -device {device or '(none)'} is none of {', '.join(DEVICES)}")
    word = options.get("ratio", "8")
    if word != "8":
        raise table.TableError(f"{cell}: -ratio {word} is not 8, the only ratio of the 3x3 grid")
    return Array(device, int(word))


def pnparray_cells(path=table.TABLE):
    """Return {cell: Array} for every pnp array cell of the table, in table order."""
    cells = {cell: parse(cell, options)
             for cell, (procedure, options) in table.read(path).items() if procedure == "pnparray"}
    if not cells:
        raise table.TableError(f"{path}: the cell table lists no pnparray cell")
    return cells


def name(cell):
    return cell.lower()


def instances(cell, array):
    """The cell with base and collector on ground and the same current out of each emitter."""
    node = name(cell)
    return [
        f"* {cell}: {array.device}, 1:{array.ratio}",
        f"Ie1_{node} 0 e1_{node} dc {CURRENT[array.device]:g}",
        f"Ie8_{node} 0 e8_{node} dc {CURRENT[array.device]:g}",
        f"X{node} e1_{node} e8_{node} 0 0 {cell}",
    ]


def measures(cell):
    """Control lines that print each cell's emitter voltages and their difference in mV."""
    node = name(cell)
    values = [
        ("veb1_mv", f"1000 * v(e1_{node})"),
        ("veb8_mv", f"1000 * v(e8_{node})"),
        ("dvbe_mv", f"1000 * (v(e1_{node}) - v(e8_{node}))"),
    ]
    lines = []
    for figure, expression in values:
        lines += common.printed(f"{figure}_{node}", expression)
    return lines


def deck(cells, include=None, vdd=None):
    """The whole deck, for the cells given as {cell: Array}."""
    lines = [
        "Delta VBE of the pnp array cells",
        "",
        "* Each cell has its base and collector on ground and the same current out",
        "* of E1 and E8, 5 uA in the large device and 0.2 uA in the small one, so each",
        "* of the eight units runs at an eighth of the centre unit's density. The",
        "* source Btemper gives the temperature that",
        "* the simulator uses, which the post script checks against the corner's.",
    ]

    # Add the parameter and netlist of a run outside signoff
    lines += common.preamble(include, vdd)
    lines += ["", "Btemper temper_c 0 v=temper"]
    for cell, array in cells.items():
        lines += [""] + instances(cell, array)

    # Find the operating point and print the raw figures
    lines += common.control(10) + [
        "op",
        "let temp_c = v(temper_c)",
        "print temp_c",
    ]
    for cell in cells:
        lines += measures(cell)
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    return common.deck_main("pnparray", "Write the pnp array deck from the cell table.", pnparray_cells, deck, table, arguments)


if __name__ == "__main__":
    sys.exit(main())
