"""Switch charge injection deck writer."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import common  # noqa: E402
from cells import table  # noqa: E402

PORTS = ("A", "B", "CLK", "VDD", "VSS")
KINDS = ("nfet", "cmos")

# Hold an nfet switch at a third of the supply, where it conducts at
# every corner, and a CMOS switch at the common mode
LEVEL = {"nfet": "{vdd/3}", "cmos": "{vdd/2}"}
LOAD = "1p"
EDGE_AT = "1n"
EDGE = "100p"
BEFORE = "0.9n"
AFTER = "11n"
STEP = "1p"
RON_DROP = "0.001"


def switch_cells(path=table.TABLE):
    """Return {cell: options} for every switch cell of the table, in table order."""
    cells = {}
    for cell, (procedure, options) in table.read(path).items():
        if procedure != "switch":
            continue
        if options.get("kind") not in KINDS:
            raise table.TableError(f"{cell}: -kind {options.get('kind', '(none)')} is neither nfet nor cmos")
        if options.get("dummies", "1") not in ("0", "1"):
            raise table.TableError(f"{cell}: -dummies {options['dummies']} is neither 0 nor 1")
        cells[cell] = options
    if not cells:
        raise table.TableError(f"{path}: the cell table lists no switch cell")
    return cells


def twins(cells):
    """Return {cell with dummies: the same cell without} for each -dummies 0 cell whose twin is in the table."""
    def key(options):
        return tuple(sorted((name, value) for name, value in options.items() if name != "dummies"))

    with_dummies = {key(options): cell for cell, options in cells.items() if options.get("dummies", "1") == "1"}
    found = {}
    for cell, options in cells.items():
        if options.get("dummies", "1") == "0" and key(options) in with_dummies:
            found[with_dummies[key(options)]] = cell
    return found


def name(cell):
    return cell.lower()


def instances(cell, options):
    """One copy of a cell that switches off into the load, and one held on."""
    kind = options["kind"]
    level = f"level_{kind}"
    lines = [f"* {cell}, {kind} switch, w {options['w']} um, l {options['l']} um, "
             f"{'with' if options.get('dummies', '1') == '1' else 'without'} dummies"]
    lines.append(f"Xinj_{name(cell)} {level} b_{name(cell)} clk vdd 0 {cell}")
    lines.append(f"Cload_{name(cell)} b_{name(cell)} 0 {LOAD}")
    lines.append(f"Xron_{name(cell)} {level} r_{name(cell)} vdd vdd 0 {cell}")
    lines.append(f"Vron_{name(cell)} r_{name(cell)} 0 {{{LEVEL[kind][1:-1]}-{RON_DROP}}}")
    return lines


def deck(cells, include=None, vdd=None):
    """The whole deck, for the cells given as {cell: options}."""
    lines = [
        "Charge injection of the switch cells",
        "",
        "* Each cell has A on an ideal source at its level and B on 1 pF to ground.",
        "* The switch starts on, with CLK at vdd and B at A's level. CLK falls to 0",
        f"* in {EDGE}s at {EDGE_AT}s, and the charge that the switch leaves on B is 1 pF",
        f"* times the change of B from {BEFORE}s to {AFTER}s. A second copy of each cell,",
        "* held on, gives the on-resistance with B 1 mV below A.",
    ]

    # Add the parameter and netlist of a run outside signoff
    lines += common.preamble(include, vdd)

    # Set the supply, the levels and the clock
    lines += [
        "",
        "Vsupply vdd 0 {vdd}",
        f"Vnfet level_nfet 0 {LEVEL['nfet']}",
        f"Vcmos level_cmos 0 {LEVEL['cmos']}",
        f"Vclock clk 0 pulse({{vdd}} 0 {EDGE_AT} {EDGE} {EDGE} 100n 200n)",
    ]
    for cell, options in cells.items():
        lines += [""] + instances(cell, options)

    # Measure the on-resistance, then the charge
    lines += common.control(8) + ["op"]
    for cell in cells:
        lines += common.printed(f"ron_ohm_{name(cell)}", f"{RON_DROP} / abs(i(vron_{name(cell)}))")
    lines.append(f"tran {STEP} {AFTER}")
    for cell in cells:
        node = f"b_{name(cell)}"
        lines.append(f"meas tran before_{name(cell)} find v({node}) at={BEFORE}")
        lines.append(f"meas tran after_{name(cell)} find v({node}) at={AFTER}")

        # Give 1 pF times the change of B in fC
        lines += common.printed(f"charge_fc_{name(cell)}", f"(after_{name(cell)} - before_{name(cell)}) * 1e3")
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the switch charge injection deck from the cell table.")
    parser.add_argument("output", help="deck to write")
    parser.add_argument("--table", default=str(table.TABLE), help="cell table")
    parser.add_argument("--cell", action="append", help="one cell only (repeatable)")
    parser.add_argument("--include", help="netlist to include, for a run outside signoff")
    parser.add_argument("--vdd", help="supply in V, for a run outside signoff")
    options = parser.parse_args(arguments)
    try:
        cells = switch_cells(options.table)
    except table.TableError as problem:
        print(f"switchinj deck: FAIL: {problem}")
        return 1
    if options.cell:
        unknown = [cell for cell in options.cell if cell not in cells]
        if unknown:
            print(f"switchinj deck: FAIL: not a switch cell of the table: {', '.join(unknown)}")
            return 1
        cells = {cell: cells[cell] for cell in options.cell}

    # Write the deck
    output = Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(deck(cells, options.include, options.vdd))
    print(f"switchinj deck: {output} with {len(cells)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
