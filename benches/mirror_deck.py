"""Current mirror deck writer."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import common  # noqa: E402
from cells import table  # noqa: E402

PORTS = ("IN", "OUT", "VC", "S", "B")

# Reference current per square of the unit's longer device, for gm/ID near 13 at tt
DENSITY = {
    "nfet_01v8": 2.0e-6,
    "nfet_01v8_lvt": 2.0e-6,
    "pfet_01v8": 0.5e-6,
    "pfet_01v8_lvt": 0.25e-6,
}

# Level of the units' nodes X and Y1 to YN from the rail in V.
# A diode-connected copy of the cascode unit, carrying I_ref with its source
# at this level, sets VC, so the cell's cascodes put every node there too.
LEVEL = 0.3


@dataclass(frozen=True)
class Mirror:
    """One mirror cell of the table: its unit of fingers and its ratio."""

    device: str
    w: float
    l: float
    cascode_l: float
    fingers: int
    ratio: int

    @property
    def kind(self):
        return self.device.split("_")[0]

    @property
    def model(self):
        return f"sky130_fd_pr__{self.device}"

    @property
    def reference_current(self):
        """I_ref in A, from the density and the W / L of the unit's longer device."""
        return float(f"{DENSITY[self.device] * self.fingers * self.w / max(self.l, self.cascode_l):.3g}")


def number(cell, options, name, whole=False):
    """Return one positive option of a mirror line, or raise TableError."""
    if name not in options:
        raise table.TableError(f"{cell}: no -{name}")
    word = options[name]
    try:
        value = int(word) if whole else float(word)
    except ValueError:
        kind = "whole number" if whole else "number"
        raise table.TableError(f"{cell}: -{name} {word} is not a {kind}") from None
    if not math.isfinite(value) or value <= 0:
        raise table.TableError(f"{cell}: -{name} {word} is not positive")
    return value


def parse(cell, options):
    """Return the Mirror of one mirror line, or raise TableError."""
    device = options.get("device", "")
    if device not in DENSITY:
        raise table.TableError(f"{cell}: no bias for device {device or '(none)'}; known are {', '.join(DENSITY)}")
    return Mirror(device, number(cell, options, "w"), number(cell, options, "l"),
                  number(cell, options, "cascode_l"), number(cell, options, "fingers", whole=True),
                  number(cell, options, "ratio", whole=True))


def mirror_cells(path=table.TABLE):
    """Return {cell: Mirror} for every mirror cell of the table, in table order."""
    cells = {cell: parse(cell, options)
             for cell, (procedure, options) in table.read(path).items() if procedure == "mirror"}
    if not cells:
        raise table.TableError(f"{path}: the cell table lists no mirror cell")
    return cells


def microamperes(current):
    return f"{current * 1e6:.4g} uA"


def nodes(cell):
    """Node names of one cell's bench, by role."""
    name = cell.lower()
    return {role: f"{role}_{name}" for role in ("in", "out", "vc", "hold", "feed", "bias", "replica")}


def devices(name, model, count, drain, gate, source, body, w, l):
    """A unit of kit fingers, one instance a finger."""
    return [f"X{name}_{finger} {drain} {gate} {source} {body} {model} w={w:g} l={l:g}"
            for finger in range(1, count + 1)]


def instances(cell, mirror):
    """The cell, its reference current, its bias reference, the held output and the replica unit."""
    node = nodes(cell)
    name = cell.lower()
    rail = "0" if mirror.kind == "nfet" else "vdd"
    current = f"{mirror.reference_current:.4g}"
    lines = [f"* {cell}: {mirror.device}, 1:{mirror.ratio}, I_ref {microamperes(mirror.reference_current)}"]

    # Feed I_ref into IN from the supply side, through a sense source that counts it positive
    if mirror.kind == "nfet":
        lines.append(f"Iref_{name} vdd {node['feed']} dc {current}")
        lines.append(f"Vin_{name} {node['feed']} {node['in']} dc 0")
    else:
        lines.append(f"Iref_{name} {node['feed']} 0 dc {current}")
        lines.append(f"Vin_{name} {node['in']} {node['feed']} dc 0")
    lines.append(f"X{name} {node['in']} {node['out']} {node['vc']} {rail} {rail} {cell}")

    # Hold OUT at V(IN), through a sense source that counts the output current positive
    lines.append(f"Ehold_{name} {node['hold']} 0 {node['in']} 0 1")
    if mirror.kind == "nfet":
        lines.append(f"Vout_{name} {node['hold']} {node['out']} dc 0")
    else:
        lines.append(f"Vout_{name} {node['out']} {node['hold']} dc 0")

    # Set VC with a diode-connected copy of the cascode unit, its source at the level
    if mirror.kind == "nfet":
        lines.append(f"Ibias_{name} vdd {node['vc']} dc {current}")
        lines.append(f"Vbias_{name} {node['bias']} 0 dc {LEVEL:g}")
    else:
        lines.append(f"Ibias_{name} {node['vc']} 0 dc {current}")
        lines.append(f"Vbias_{name} {node['bias']} vdd dc {-LEVEL:g}")
    lines += devices(f"bias_{name}", mirror.model, mirror.fingers, node["vc"], node["vc"], node["bias"], rail,
                     mirror.w, mirror.cascode_l)

    # Copy the input unit in kit devices, whose operating point the extracted cell hides
    lines += devices(f"replica_{name}_mirror", mirror.model, mirror.fingers, node["replica"], node["in"], rail, rail,
                     mirror.w, mirror.l)
    lines += devices(f"replica_{name}_cascode", mirror.model, mirror.fingers, node["hold"], node["vc"], node["replica"],
                     rail, mirror.w, mirror.cascode_l)
    return lines


def probe(mirror, instance, value):
    """The ngspice vector of one operating-point value of a replica finger."""
    return f"@m.x{instance}_1.m{mirror.model}[{value}]"


def measures(cell, mirror):
    """Control lines that print each raw figure of one cell, every one positive when the mirror works."""
    node = nodes(cell)
    name = cell.lower()

    # Take voltages from the rail, so that both kinds print positive values
    def level(vector):
        return f"v({vector})" if mirror.kind == "nfet" else f"v(vdd) - v({vector})"

    values = [
        ("iref_ua", f"1e6 * i(vin_{name})"),
        ("iout_ua", f"1e6 * i(vout_{name})"),
        ("vin_v", level(node["in"])),
        ("vc_v", level(node["vc"])),
        ("vx_v", level(f"x{name}.x")),
        *((f"vy{unit}_v", level(f"x{name}.y{unit}")) for unit in range(1, mirror.ratio + 1)),
        ("vdsat_mirror_v", f"abs({probe(mirror, f'replica_{name}_mirror', 'vdsat')})"),
        ("vdsat_cascode_v", f"abs({probe(mirror, f'replica_{name}_cascode', 'vdsat')})"),
        ("gm_id", f"abs({probe(mirror, f'replica_{name}_mirror', 'gm')} / {probe(mirror, f'replica_{name}_mirror', 'id')})"),
    ]
    lines = []
    for figure, expression in values:
        lines += common.printed(f"{figure}_{name}", expression)
    return lines


def deck(cells, include=None, vdd=None):
    """The whole deck, for the cells given as {cell: Mirror}."""
    lines = [
        "Systematic ratio error of the current mirror cells",
        "",
        "* Each cell takes its reference current into IN and has OUT held at V(IN),",
        "* so both branches see the same drain voltage. S and B sit on the rail.",
        "* VC comes from a diode-connected copy of the cascode unit with its source",
        f"* {LEVEL:g} V from the rail, and a copy of the input unit in kit devices gives",
        "* the Vdsat and gm/ID that the extracted cell's renumbered devices hide.",
    ]

    # Add the parameter and netlist of a run outside signoff
    lines += common.preamble(include, vdd)

    # Set the supply
    lines += ["", "Vsupply vdd 0 {vdd}"]

    # Bias each cell on its own
    for cell, mirror in cells.items():
        lines += [""] + instances(cell, mirror)

    # Find the operating point and print the raw figures
    lines += common.control(10) + [
        "op",
        "let supply_v = v(vdd)",
        "print supply_v",
    ]
    for cell, mirror in cells.items():
        lines += measures(cell, mirror)
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the current mirror deck from the cell table.")
    parser.add_argument("output", help="deck to write")
    parser.add_argument("--table", default=str(table.TABLE), help="cell table")
    parser.add_argument("--cell", action="append", help="one cell only (repeatable)")
    parser.add_argument("--include", help="netlist to include, for a run outside signoff")
    parser.add_argument("--vdd", help="supply in V, for a run outside signoff")
    options = parser.parse_args(arguments)
    try:
        cells = mirror_cells(options.table)
    except table.TableError as problem:
        print(f"mirror deck: FAIL: {problem}")
        return 1
    if options.cell:
        unknown = [cell for cell in options.cell if cell not in cells]
        if unknown:
            print(f"mirror deck: FAIL: not a mirror cell of the table: {', '.join(unknown)}")
            return 1
        cells = {cell: cells[cell] for cell in options.cell}

    # Write the deck
    output = Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(deck(cells, options.include, options.vdd))
    print(f"mirror deck: {output} with {len(cells)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
