"""xschem schematic of the preamplifier."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from cells import schematic  # noqa: E402
from frontend.sizing import Tables, preamp  # noqa: E402

SCHEMATIC = ROOT / "frontend" / "schematic" / "fe_preamp.sch"
COMMAND = "python3 -m frontend.schematic.fe_preamp"

# Ports of each primitive's subcircuit, as cells/schematic.py writes them
KIT = "sky130_fd_pr__"

# Pin positions of the kit's symbols, and the side of each pin's label
PLACES = {
    "nmos": {"D": (20, -30, 1), "G": (-20, 0, 0), "S": (20, 30, 1), "B": (20, 0, 1)},
    "pmos": {"D": (20, 30, 1), "G": (-20, 0, 0), "S": (20, -30, 1), "B": (20, 0, 1)},
    "res": {"P": (0, -30, 1), "M": (0, 30, 1), "B": (-20, 0, 0)},
    "cap": {"c0": (0, -30, 1), "c1": (0, 30, 1)},
}

# Pins of each kind in the order of the primitive's netlist line
PINS = {"nmos": ("D", "G", "S", "B"), "pmos": ("D", "G", "S", "B"), "res": ("P", "M", "B"), "cap": ("c0", "c1")}

# Spacing of the drawing in xschem units
COLUMN = 640
ROW = 110
TITLE = 60
GAP = 50
HEIGHT = 2400
TOP = -200


class GroupError(Exception):
    pass


def options(text, name):
    """Return {option: value} of a crispcells option string, as the cell table gives it."""
    words = re.findall(r"\{[^{}]*\}|[^\s{}]+", text)
    if len(words) % 2 or not all(word.startswith("-") for word in words[::2]):
        raise GroupError(f"{name}: options must come in pairs, -name value: {text}")
    return {key[1:]: value.strip("{}") for key, value in zip(words[::2], words[1::2])}


def devices(group):
    """Kit devices of one group as (kind, model, nets, parameters, count), equal parallel devices merged.

    The primitive's own schematic writer gives every finger, dummy and unit;
    its ports take the group's nets and its inner nets the group's name.
    """
    writer = schematic.WRITERS.get(group.primitive)
    if writer is None:
        raise GroupError(f"{group.name}: {group.primitive} is not a crispcells primitive")
    text = writer(group.name, options(group.options, group.name))
    lines = [line.split() for line in text.splitlines() if line and not line.startswith("*")]
    ports = lines[0][2:]
    if sorted(ports) != sorted(group.nets):
        raise GroupError(f"{group.name}: {group.primitive} has ports {' '.join(ports)}, "
                         f"the group gives {' '.join(group.nets)}")
    merged = {}
    for words in lines[1:-1]:
        model_index = next(index for index, word in enumerate(words) if word.startswith(KIT))
        model = words[model_index][len(KIT):]
        nets = tuple(group.nets.get(net, f"{group.name.upper()}_{net}") for net in words[1:model_index])

        # Turn each finger so that its source is on the group's S, as its neighbour's is
        if model.startswith(("nfet", "pfet")) and (nets[0] == group.nets.get("S") or
                                                   ("S" not in group.nets and nets[0] > nets[2])):
            nets = (nets[2], nets[1], nets[0], nets[3])
        parameters = tuple(word.split("=") for word in words[model_index + 1:])
        key = (model, nets, tuple(tuple(pair) for pair in parameters))
        merged[key] = merged.get(key, 0) + 1
    result = []
    for (model, nets, parameters), count in merged.items():
        kind = "cap" if model.startswith("cap_") else "res" if model.startswith("res_") else \
            "pmos" if model.startswith("pfet") else "nmos"
        result.append((kind, model, nets, dict(parameters), count))
    return result


def attributes(name, kind, model, parameters, count):
    """The instance attributes that the kit symbol's netlist format reads."""
    if kind in ("nmos", "pmos"):
        return "\n".join([
            f"name={name}",
            f"L={parameters['l']}",
            f"W={parameters['w']}",
            "nf=1",
            f"mult={count}",
            "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"",
            "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"",
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\"",
            "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"",
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"",
            "sa=0 sb=0 sd=0",
            f"model={model}",
            "spiceprefix=X",
        ])
    if kind == "res":
        return f"name={name}\nL={parameters['l']}\nmodel={model}\nspiceprefix=X\nmult={count}"
    return f"name={name}\nmodel={model}\nW={parameters['w']}\nL={parameters['l']}\nMF={count}\nspiceprefix=X"


def symbol(kind, model):
    if kind == "cap":
        return "sky130_fd_pr/cap_mim_m3_1.sym"
    return f"sky130_fd_pr/{model}.sym"


def text(words, x, y, size=0.4):
    return f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}"


def drawing(groups):
    """The whole schematic as text."""
    lines = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}",
        "K {}",
        "V {}",
        "S {}",
        "E {}",
        text(f"fe_preamp: generated by {COMMAND} from frontend/sizing/preamp.py; change that file and draw again",
             0, -420, 0.5),
        text("Each group is one crispcells primitive with its dummies; nets are joined by their labels.", 0, -370),
    ]

    # Place the ports in the block's order, which sets the subcircuit's
    for index, port in enumerate(preamp.PORTS):
        lines.append(f"C {{iopin.sym}} {index * 200} -300 0 0 {{name=p{index + 1} lab={port}}}")

    # Place each group's devices in columns, each pin on a labelled net
    x, y, label, names = 0, TOP, 0, set()
    for group in groups:
        parts = devices(group)
        height = TITLE + ROW * len(parts) + GAP
        if y > TOP and y + height > TOP + HEIGHT:
            x, y = x + COLUMN, TOP
        lines.append(text(f"{group.name}: {group.primitive} {group.options}", x - 60, y, 0.3))
        y += TITLE
        for index, (kind, model, nets, parameters, count) in enumerate(parts, 1):
            prefix = "C" if kind == "cap" else "R" if kind == "res" else "M"
            name = f"{prefix}{group.name}_{index}"
            if name.lower() in names:
                raise GroupError(f"device name {name} used twice")
            names.add(name.lower())
            lines.append(f"C {{{symbol(kind, model)}}} {x + 100} {y + 40} 0 0 "
                         f"{{{attributes(name, kind, model, parameters, count)}}}")
            for pin, net in zip(PINS[kind], nets):
                dx, dy, flip = PLACES[kind][pin]
                label += 1
                lines.append(f"C {{lab_pin.sym}} {x + 100 + dx} {y + 40 + dy} 0 {flip} {{name=l{label} lab={net}}}")
            y += ROW
        y += GAP
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the preamplifier's xschem schematic from its sizing.")
    parser.add_argument("output", nargs="?", default=str(SCHEMATIC), help="schematic to write")
    parsed = parser.parse_args(arguments)
    try:
        design = preamp.design(Tables(ROOT / "frontend" / "tables"))
        text_of_drawing = drawing(design.groups)
    except (GroupError, preamp.SizingError) as problem:
        print(f"schematic: FAIL: {problem}")
        return 1
    output = Path(parsed.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text_of_drawing)
    print(f"schematic: {output} with {len(design.groups)} groups")
    return 0


if __name__ == "__main__":
    sys.exit(main())
