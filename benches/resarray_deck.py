"""Resistor array deck writer."""

import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import common  # noqa: E402
from cells import pattern, schematic, table  # noqa: E402

# Hold the foot at the front end's common mode and the head this far above it, in V
SPAN = 0.5


@dataclass(frozen=True)
class Resarray:
    """One resistor array of the table: its segments and taps."""

    width: str
    length: float
    segments: int
    taps: tuple

    def fraction(self, tap):
        """Drawn fraction of the string below a tap."""
        return tap / self.segments


def resarray_cells(path=table.TABLE):
    """Return {cell: Resarray} for every resistor array of the table, in table order."""
    cells = {}
    for cell, (procedure, options) in table.read(path).items():
        if procedure != "resarray":
            continue
        try:
            width, length, segments, taps, _ = schematic.resarray_options(options)
        except (table.TableError, pattern.PatternError) as problem:
            raise table.TableError(f"{cell}: {problem}") from None
        cells[cell] = Resarray(width, length, segments, tuple(taps))
    if not cells:
        raise table.TableError(f"{path}: the cell table lists no resistor array")
    return cells


def name(cell):
    return cell.lower()


def instances(cell, array):
    """One copy of a cell, its foot on the common mode and its head driven through a sense source."""
    node = name(cell)
    taps = " ".join(f"t{number}_{node}" for number in range(1, len(array.taps) + 1))
    return [
        f"* {cell}: {array.segments} segments of res_high_po_{array.width.replace('.', 'p')}, "
        f"l {array.length:g} um, taps at {' '.join(str(tap) for tap in array.taps)}",
        f"Vfoot_{node} f_{node} 0 {{vdd/2}}",
        f"Vhead_{node} h_{node} 0 {{vdd/2+{SPAN:g}}}",
        f"X{node} f_{node} {taps} h_{node} 0 {cell}",
    ]


def measures(cell, array):
    """Control lines that print the foot, head and tap levels, the drawn fractions and the current."""
    node = name(cell)
    lines = [
        f"let foot_v_{node} = v(f_{node})",
        f"print foot_v_{node}",
        f"let head_v_{node} = v(h_{node})",
        f"print head_v_{node}",
        f"let current_ua_{node} = -1e6 * i(vhead_{node})",
        f"print current_ua_{node}",
    ]
    for number, tap in enumerate(array.taps, 1):
        lines += [
            f"let tap{number}_v_{node} = v(t{number}_{node})",
            f"print tap{number}_v_{node}",
            f"let tap{number}_fraction_{node} = {array.fraction(tap):.10g}",
            f"print tap{number}_fraction_{node}",
        ]
    return lines


def deck(cells, include=None, vdd=None):
    """The whole deck, for the cells given as {cell: Resarray}."""
    lines = [
        "Tap ratios and total resistance of the resistor arrays",
        "",
        "* Each cell has its foot F at vdd/2, its head H 0.5 V above, its body B on ground",
        "* and its taps open, so that each tap's level gives the ratio of the string",
        "* below it to the whole, and the head's current the total resistance.",
    ]

    # Add the parameter and netlist of a run outside signoff
    lines += common.preamble(include, vdd)
    for cell, array in cells.items():
        lines += [""] + instances(cell, array)

    # Find the operating point and print the raw figures
    lines += common.control(10) + ["op"]
    for cell, array in cells.items():
        lines += measures(cell, array)
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    return common.deck_main("resarray", "Write the resistor array deck from the cell table.",
                            resarray_cells, deck, table, arguments)


if __name__ == "__main__":
    sys.exit(main())
