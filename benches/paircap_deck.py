"""Pair capacitance deck writer."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import common  # noqa: E402
from cells import table  # noqa: E402

FREQUENCY = "1meg"
PORTS = ("DA", "DB", "GA", "GB", "S", "B")
MEASURED = ("DA", "DB", "GA", "GB")

# Hold both devices off, gates on the source, drains at half the supply
BIAS = {
    "nfet": {"DA": "drain", "DB": "drain", "GA": "0", "GB": "0", "S": "0", "B": "0"},
    "pfet": {"DA": "drain", "DB": "drain", "GA": "vdd", "GB": "vdd", "S": "vdd", "B": "vdd"},
}
LEVEL = {"drain": "{vdd/2}", "0": "0", "vdd": "{vdd}"}


def pair_cells(path=table.TABLE):
    """Return {cell: kind} for every pair cell of the table, in table order."""
    cells = {}
    for cell, (procedure, options) in table.read(path).items():
        if procedure != "pair":
            continue
        device = options.get("device", "")
        kind = device.split("_")[0]
        if kind not in BIAS:
            raise table.TableError(f"{cell}: no bias for device {device or '(none)'}")
        cells[cell] = kind
    if not cells:
        raise table.TableError(f"{path}: the cell table lists no pair cell")
    return cells


def instances(cell, kind):
    """Four copies of one cell, each with one port driven and its own source."""
    lines = [f"* {cell}, {kind} pair"]
    for driven in MEASURED:
        name = f"{cell}_{driven}".lower()
        nodes = [f"n_{name}" if port == driven else BIAS[kind][port] for port in PORTS]
        lines.append(f"X{name} {' '.join(nodes)} {cell}")
        lines.append(f"V{name} n_{name} 0 dc {LEVEL[BIAS[kind][driven]]} ac 1")
    return lines


def measures(cell):
    """Control lines that print each measured net's capacitance in fF."""
    lines = []
    for driven in MEASURED:
        name = f"{cell}_{driven}".lower()
        figure = f"cap_ff_{driven.lower()}_{cell}"

        # Reverse the source's current, which ngspice counts flowing out of the net
        lines += common.printed(figure, f"-imag(i(v{name})) / (2 * pi * hertz) * 1e15")
    return lines


def deck(cells, include=None, vdd=None):
    """The whole deck, for the cells given as {cell: kind}."""
    lines = [
        "Capacitance mismatch of the pair cells",
        "",
        "* Hold both devices of every pair off, with their gates on the source, so",
        "* that each net carries only junction, overlap and wiring capacitance.",
        "* Both drains sit at half the supply, the front end's common mode.",
    ]

    # Add the parameter and netlist of a run outside signoff
    lines += common.preamble(include, vdd)

    # Set the supply and the drain bias
    lines += ["", "Vsupply vdd 0 {vdd}", "Vdrain drain 0 {vdd/2}"]

    # Drive each measured net in its own copy of the cell
    for cell, kind in cells.items():
        lines += [""] + instances(cell, kind)

    # Measure at one frequency and print each capacitance
    lines += common.control(8) + [
        f"ac lin 1 {FREQUENCY} {FREQUENCY}",
        "let hertz = real(frequency)",
    ]
    for cell in cells:
        lines += measures(cell)
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    return common.deck_main("paircap", "Write the pair capacitance deck from the cell table.", pair_cells, deck, table, arguments)


if __name__ == "__main__":
    sys.exit(main())
