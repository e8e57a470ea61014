"""Schematic netlists from the cell table."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cells import pattern, table  # noqa: E402

PAIR_PORTS = "DA DB GA GB S B"


def pair(cell, options):
    """A pair: every finger a device, and the dummies at each row end."""
    model = f"sky130_fd_pr__{options['device']}"
    size = f"w={options['w']} l={options['l']}"
    dummies = int(options.get("dummies", "1"))
    lines = [f"* {cell}: written by cells/schematic.py from cells/table.tsv", f".subckt {cell} {PAIR_PORTS}"]
    count = 0
    for sequence in pattern.pair_rows(options.get("pattern", "interdigitated"), int(options["fingers"])):
        # Add one device a finger
        for finger in sequence:
            count += 1
            lines.append(f"X{count} D{finger} G{finger} S B {model} {size}")

        # Add the dummies: the inner one at each end shares the end finger's drain
        for end in (sequence[0], sequence[-1]):
            for index in range(dummies):
                count += 1
                drain = f"D{end}" if index == 0 else "S"
                lines.append(f"X{count} {drain} S S B {model} {size}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


WRITERS = {"pair": pair}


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
