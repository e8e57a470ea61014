"""Schematic netlists from the cell table."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cells import pattern, table  # noqa: E402

PAIR_PORTS = "DA DB GA GB S B"


def pair(cell, options):
    """A pair: one device a finger and a dummy, on the strips on either side."""
    model = f"sky130_fd_pr__{options['device']}"
    size = f"w={options['w']} l={options['l']}"
    dummies = int(options.get("dummies", "1"))
    style = options.get("pattern", "interdigitated")
    lines = [f"* {cell}: written by cells/schematic.py from cells/table.tsv", f".subckt {cell} {PAIR_PORTS}"]
    count = 0
    for row in pattern.pair_rows(style, int(options["fingers"]), dummies):
        strips = pattern.pair_strips(row, style)
        for position, name in enumerate(row):
            count += 1
            gate = "S" if name == "d" else f"G{name}"
            lines.append(f"X{count} {strips[position]} {gate} {strips[position + 1]} B {model} {size}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def ring(cell, options):
    """A ring: one port on its tap and no devices."""
    net = options.get("net", "B")
    return f"* {cell}: written by cells/schematic.py from cells/table.tsv\n.subckt {cell} {net}\n.ends\n"


def caparray_weights(options):
    """The weights of an array cell as whole numbers."""
    try:
        return [int(word) for word in options["weights"].split()]
    except (KeyError, ValueError):
        raise table.TableError(f"no list of whole numbers for -weights ({options.get('weights')})") from None


def caparray(cell, options):
    """A capacitor array: one device a unit, top plate first, dummies shorted to G."""
    weights = caparray_weights(options)
    bottom = options.get("bottom", "ground")
    plate = "G" if bottom == "ground" else bottom
    size = f"w={options['unit']} l={options['unit']}"
    ports = [f"T{bit}" for bit in reversed(range(len(weights)))] + ([] if bottom == "ground" else [bottom]) + ["G"]
    lines = [f"* {cell}: written by cells/schematic.py from cells/table.tsv", f".subckt {cell} {' '.join(ports)}"]
    row = pattern.caparray_row(weights)
    rings = int(options.get("dummy_ring", "1"))
    columns, levels = len(row) + 2 * rings, 2 * rings + 1
    count = 0
    for level in range(levels):
        for column in range(columns):
            count += 1
            position = column - rings
            if level == rings and 0 <= position < len(row):
                lines.append(f"XC{count} T{row[position]} {plate} sky130_fd_pr__cap_mim_m3_1 {size}")
            else:
                lines.append(f"XC{count} G G sky130_fd_pr__cap_mim_m3_1 {size}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


MOS_PORTS = "D G S B"


def row_devices(row, strips, gate, dummy_gate, model, size, first):
    """One device a finger and a dummy of a row, on the strips on either side."""
    lines = []
    for position, name in enumerate(row):
        gate_net = dummy_gate if name == "d" else gate
        lines.append(f"X{first + position} {strips[position]} {gate_net} {strips[position + 1]} B {model} {size}")
    return lines


def mos(cell, options):
    """A single device: one device a finger and a dummy, dummies on S."""
    model = f"sky130_fd_pr__{options['device']}"
    row = pattern.mos_row(int(options["fingers"]), int(options.get("dummies", "1")))
    strips = pattern.island_strips(row, pattern.MOS_NETS, "S")
    lines = [f"* {cell}: written by cells/schematic.py from cells/table.tsv", f".subckt {cell} {MOS_PORTS}"]
    lines += row_devices(row, strips, "G", "S", model, f"w={options['w']} l={options['l']}", 1)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


SWITCH_PORTS = "A B CLK VDD VSS"
SWITCH_INVERTER_L = "0.15"


def switch(cell, options):
    """A switch: nfet on CLK, pfet on CLKB for cmos, half-width dummies on the other phase, and the inverter."""
    width = float(options["w"])
    half = f"{width / 2:g}"
    size, dummy = f"w={options['w']} l={options['l']}", f"w={half} l={options['l']}"
    lines = [f"* {cell}: written by cells/schematic.py from cells/table.tsv", f".subckt {cell} {SWITCH_PORTS}"]
    devices = [("NFET", "nfet_01v8", "CLK", "CLKB", "VSS")]
    if options["kind"] == "cmos":
        devices.append(("PFET", "pfet_01v8", "CLKB", "CLK", "VDD"))
    for name, device, gate, other, body in devices:
        lines.append(f"X{name}SWITCH A {gate} B {body} sky130_fd_pr__{device} {size}")
        if options.get("dummies", "1") == "1":
            lines.append(f"X{name}DUMMYA A {other} A {body} sky130_fd_pr__{device} {dummy}")
            lines.append(f"X{name}DUMMYB B {other} B {body} sky130_fd_pr__{device} {dummy}")

    # Make CLKB with the inverter
    lines.append(f"XNFETINVERTER CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w={half} l={SWITCH_INVERTER_L}")
    lines.append(f"XPFETINVERTER CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w={options['w']} l={SWITCH_INVERTER_L}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


MIRROR_PORTS = "IN OUT VC S B"


def mirror(cell, options):
    """A cascoded mirror: the mirror row, gates on IN, then the cascode row, gates on VC.

    Each unit's cascode sources and mirror drains are its own internal
    node, X for the input unit and Y1 to YN for the output units. Every
    dummy has its gate on S.
    """
    model = f"sky130_fd_pr__{options['device']}"
    nodes = pattern.mirror_nodes(int(options["ratio"]), int(options["fingers"]), int(options.get("dummies", "1")))
    mirror_nets, cascode_nets = pattern.mirror_nets(nodes)
    lines = [f"* {cell}: written by cells/schematic.py from cells/table.tsv", f".subckt {cell} {MIRROR_PORTS}"]
    lines += row_devices(nodes, pattern.island_strips(nodes, mirror_nets, "S"), "IN", "S", model,
                         f"w={options['w']} l={options['l']}", 1)
    lines += row_devices(nodes, pattern.island_strips(nodes, cascode_nets, "S"), "VC", "S", model,
                         f"w={options['w']} l={options['cascode_l']}", len(nodes) + 1)
    lines.append(".ends")
    return "\n".join(lines) + "\n"




# Tapped resistor arrays

def resarray_options(options):
    """Width, length, segments, taps and dummies of a resistor array line, checked."""
    try:
        width, length, segments, taps, dummies = pattern.resarray_options(options)
    except pattern.PatternError as problem:
        raise table.TableError(str(problem)) from None
    pattern.resarray_parts(segments, taps)
    return width, length, segments, taps, dummies


def resarray_model(width):
    return f"sky130_fd_pr__res_high_po_{width.replace('.', 'p')}"


def resarray_ports(taps):
    return ["F"] + [f"T{number}" for number in range(1, len(taps) + 1)] + ["H", "B"]


def resarray(cell, options):
    """A resistor array: one device a segment and a dummy in row order, dummies with both ends on B.

    Node i of the string follows segment i from the foot: F comes before
    the first, a tap's port at a tap, J<i> between two segments
    elsewhere, and H after the last.
    """
    width, length, segments, taps, dummies = resarray_options(options)
    row = pattern.resarray_row(segments, taps)
    order = pattern.resarray_string(row)
    nodes = ["F"] + [f"T{taps.index(index) + 1}" if index in taps else f"J{index}" for index in range(1, segments)] + ["H"]
    model, size = resarray_model(width), f"l={options['length']}"
    lines = [f"* {cell}: written by cells/schematic.py from cells/table.tsv", f".subckt {cell} {' '.join(resarray_ports(taps))}"]
    lines += [f"XD{index} B B B {model} {size}" for index in range(1, dummies + 1)]
    for position in range(segments):
        index = order.index(position)
        lines.append(f"XR{index + 1} {nodes[index]} {nodes[index + 1]} B {model} {size}")
    lines += [f"XD{index} B B B {model} {size}" for index in range(dummies + 1, 2 * dummies + 1)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"




PNPARRAY_PORTS = "E1 E8 B C"


def pnparray(cell, options):
    """A pnp array: one kit device a grid position, top row first, collector on C and base on B.

    A dummy has its emitter on B, so its junction has no bias.
    """
    model = f"sky130_fd_pr__{options['device']}"
    grid = pattern.pnparray_grid(int(options.get("dummy_ring", "1")))
    lines = [f"* {cell}: written by cells/schematic.py from cells/table.tsv", f".subckt {cell} {PNPARRAY_PORTS}"]
    count = 0
    for row in grid:
        for kind in row:
            count += 1
            lines.append(f"XQ{count} C B {pattern.PNPARRAY_EMITTERS[kind]} {model}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


WRITERS = {"pair": pair, "ring": ring, "caparray": caparray, "mos": mos, "mirror": mirror, "switch": switch,
           "resarray": resarray, "pnparray": pnparray}


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for cell, (procedure, options) in table.read().items():
        if procedure not in WRITERS:
            raise table.TableError(f"{cell}: no schematic writer for {procedure}")
        (folder / f"{cell}.spice").write_text(WRITERS[procedure](cell, options))
        print(f"schematic: {cell}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/schematic")
