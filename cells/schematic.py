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


WRITERS = {"pair": pair, "ring": ring}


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
