"""Capacitor array deck writer."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import common  # noqa: E402
from cells import table  # noqa: E402

FREQUENCY = "1meg"
GROUND = "G"
BOTTOM_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


@dataclass(frozen=True)
class Array:
    """One capacitor array cell of the table, its weights in port order."""

    weights: tuple
    bottom: str = None

    @property
    def floating(self):
        return self.bottom is not None

    @property
    def tops(self):
        """Top plate ports, most significant first, as the cell orders them."""
        return tuple(f"T{bit}" for bit in reversed(range(len(self.weights))))

    @property
    def ports(self):
        return self.tops + ((self.bottom,) if self.floating else ()) + (GROUND,)

    @property
    def driven(self):
        """Ports driven in turn, each in its own copy of the cell."""
        return self.tops + ((self.bottom,) if self.floating else ())


def parse(cell, options):
    """Return the Array of one caparray line, or raise TableError."""

    # Read the weights as whole numbers from 1 up
    words = options.get("weights", "").split()
    if not words:
        raise table.TableError(f"{cell}: no -weights")
    try:
        weights = tuple(int(word) for word in words)
    except ValueError:
        raise table.TableError(f"{cell}: -weights {{{options['weights']}}} is not a list of whole numbers") from None
    if any(weight <= 0 for weight in weights):
        raise table.TableError(f"{cell}: -weights {{{options['weights']}}} holds a weight below 1")

    # Take ground, or the name of the floating bottom net
    bottom = options.get("bottom", "ground")
    if bottom == "ground":
        return Array(weights)
    tops = Array(weights).tops
    if not BOTTOM_NAME.fullmatch(bottom) or bottom.upper() in tops + (GROUND,):
        raise table.TableError(f"{cell}: -bottom {bottom} is neither ground nor a net name other than G and the top plates")
    return Array(weights, bottom)


def caparray_cells(path=table.TABLE):
    """Return {cell: Array} for every caparray cell of the table, in table order."""
    cells = {cell: parse(cell, options)
             for cell, (procedure, options) in table.read(path).items() if procedure == "caparray"}
    if not cells:
        raise table.TableError(f"{path}: the cell table lists no caparray cell")
    return cells


def copy_name(cell, port):
    return f"{cell}_{port}".lower()


def node(copy, port):
    return f"n_{copy}_{port}".lower()


def level(port):
    """DC level of a port: ground for G, the common mode for the plates."""
    return "0" if port == GROUND else "{vdd/2}"


def instances(cell, array):
    """One copy of the cell for each driven port, every port on its own source."""
    kind = "floating" if array.floating else "grounded"
    lines = [f"* {cell}, {kind}, weights {' '.join(map(str, array.weights))}"]
    for driven in array.driven:
        copy = copy_name(cell, driven)
        lines.append(f"X{copy} {' '.join(node(copy, port) for port in array.ports)} {cell}")
        for port in array.ports:
            stimulus = " ac 1" if port == driven else ""
            lines.append(f"V{copy}_{port.lower()} {node(copy, port)} 0 dc {level(port)}{stimulus}")
    return lines


def measured(cell, array):
    """Return (figure, source, sign) of each capacitance printed for one cell.

    ngspice counts a source's current flowing in at its positive node, so the
    current of the driving source is reversed and that of a receiving one is not.
    """
    found = []
    for driven in array.driven:
        copy = copy_name(cell, driven)
        port = driven.lower()

        # Take everything on the driven plate
        found.append((f"cap_ff_{port}_{cell}", f"{copy}_{port}", "-"))
        if not array.floating:
            continue

        # Split a floating cell's plate into ground and the capacitors
        found.append((f"cap_ff_{port}_g_{cell}", f"{copy}_g", ""))
        if driven == array.bottom:
            for top in array.tops:
                found.append((f"cap_ff_{port}_{top.lower()}_{cell}", f"{copy}_{top.lower()}", ""))
    return found


def figure_names(cell, array):
    """Names of the capacitances that the deck prints for one cell."""
    return [name for name, _, _ in measured(cell, array)]


def measures(cell, array):
    """Control lines that print each capacitance of one cell in fF."""
    lines = []
    for name, source, sign in measured(cell, array):
        lines += common.printed(name, f"{sign}imag(i(v{source})) / (2 * pi * hertz) * 1e15")
    return lines


def deck(cells, include=None, vdd=None):
    """The whole deck, for the cells given as {cell: Array}."""
    lines = [
        "Capacitance of the capacitor array cells",
        "",
        "* Each copy of a cell has one port driven with AC 1 and every other port on",
        "* its own source with AC 0, so the current in each source is the capacitance",
        "* between the driven port and that port. The plates sit at the front end's",
        "* common mode, vdd/2, and G at 0 V.",
    ]

    # Add the parameter and netlist of a run outside signoff
    lines += common.preamble(include, vdd)

    # Drive each port in its own copy of the cell
    for cell, array in cells.items():
        lines += [""] + instances(cell, array)

    # Measure at one frequency and print each capacitance
    lines += common.control(8) + [
        f"ac lin 1 {FREQUENCY} {FREQUENCY}",
        "let hertz = real(frequency)",
    ]
    for cell, array in cells.items():
        lines += measures(cell, array)
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    return common.deck_main("caparray", "Write the capacitor array deck from the cell table.", caparray_cells, deck, table, arguments)


if __name__ == "__main__":
    sys.exit(main())
