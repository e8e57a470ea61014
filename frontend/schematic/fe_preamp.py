"""xschem schematic of the preamplifier."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from cells import schematic  # noqa: E402
from frontend.schematic import xschem  # noqa: E402
from frontend.sizing import Tables, preamp  # noqa: E402

SCHEMATIC = ROOT / "frontend" / "schematic" / "fe_preamp.sch"
COMMAND = "python3 -m frontend.schematic.fe_preamp"

# Prefix of the kit's device models
KIT = "sky130_fd_pr__"

# Pins of each kind in the order of the primitive's netlist line
PINS = {"nmos": ("D", "G", "S", "B"), "pmos": ("D", "G", "S", "B"), "res": ("P", "M", "B"), "cap": ("c0", "c1")}

# Height of a column of groups in xschem units
HEIGHT = 2400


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
        return xschem.mos_attributes(name, parameters["l"], parameters["w"], 1, count, model)
    if kind == "res":
        return f"name={name}\nL={parameters['l']}\nmodel={model}\nspiceprefix=X\nmult={count}"
    return f"name={name}\nmodel={model}\nW={parameters['w']}\nL={parameters['l']}\nMF={count}\nspiceprefix=X"


def symbol(kind, model):
    if kind == "cap":
        return "sky130_fd_pr/cap_mim_m3_1.sym"
    return f"sky130_fd_pr/{model}.sym"


def drawing(groups):
    """The whole schematic as text."""
    names = set()

    # Name each device by its group, once in the whole block
    def instances(group):
        found = []
        for index, (kind, model, nets, parameters, count) in enumerate(devices(group), 1):
            prefix = "C" if kind == "cap" else "R" if kind == "res" else "M"
            name = f"{prefix}{group.name}_{index}"
            if name.lower() in names:
                raise GroupError(f"device name {name} used twice")
            names.add(name.lower())
            pins = [(xschem.PLACES[kind][pin], net) for pin, net in zip(PINS[kind], nets)]
            found.append((symbol(kind, model), attributes(name, kind, model, parameters, count), pins))
        return found

    return xschem.drawing("fe_preamp", COMMAND, "frontend/sizing/preamp.py", preamp.PORTS, groups, instances, HEIGHT)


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
    return xschem.write(parsed.output, text_of_drawing, design.groups)


if __name__ == "__main__":
    sys.exit(main())
