"""xschem schematic of the bias block."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from frontend.schematic import devices, xschem  # noqa: E402
from frontend.sizing import bias  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
SCHEMATIC = ROOT / "frontend" / "schematic" / "fe_bias.sch"
COMMAND = "python3 -m frontend.schematic.draw"

# Height of a column of groups in xschem units
HEIGHT = 1500


def symbol(device):
    """The kit symbol of a device and its pin places."""
    if device.kind == "mos":
        return f"sky130_fd_pr/{device.model}.sym", xschem.PLACES["pmos" if device.model.startswith("p") else "nmos"]
    if device.kind == "pnp":
        return "sky130_fd_pr/pnp_05v5.sym", xschem.PLACES["pnp"]
    return f"sky130_fd_pr/{device.model}.sym", xschem.PLACES["res"]


def attributes(device):
    """The instance attributes that the kit symbol's netlist format reads."""
    name = f"{devices.PREFIX[device.kind]}{device.name}"
    if device.kind == "mos":
        return xschem.mos_attributes(name, f"{device.l:g}", f"{device.w:g}", device.nf, device.mult, device.model)
    if device.kind == "pnp":
        return f"name={name}\nmodel={device.model}\nm={device.mult}\nspiceprefix=X"
    return f"name={name}\nL={device.l:g}\nmodel={device.model}\nspiceprefix=X\nmult={device.mult}"


def text(words, x, y, size=0.4):
    # Drop braces, which would end xschem's text field
    return xschem.text(words.replace("{", "").replace("}", ""), x, y, size)


def instances(group):
    """Each device of a group as (symbol, attributes, [(pin place, net)])."""
    found = []
    for device in devices.expand(group):
        path, places = symbol(device)
        found.append((path, attributes(device), [(places[pin], net) for pin, net in device.pins.items()]))
    return found


def drawing(groups):
    """The whole schematic as text."""
    return xschem.drawing("fe_bias", COMMAND, "frontend/sizing/bias.py", bias.PORTS, groups, instances, HEIGHT, text)


def group_list(groups):
    """One line a group, its name, procedure and options, for the Tcl test that draws each."""
    return "".join(f"{group.name}\t{group.primitive}\t{group.options}\n" for group in groups)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the bias block's xschem schematic from its group table.")
    parser.add_argument("output", nargs="?", default=str(SCHEMATIC), help="schematic to write")
    parser.add_argument("--groups", help="also write the list of groups to this file")
    options = parser.parse_args(arguments)
    if options.groups:
        Path(options.groups).parent.mkdir(parents=True, exist_ok=True)
        Path(options.groups).write_text(group_list(bias.GROUPS))
    try:
        text_of_drawing = drawing(bias.GROUPS)
    except devices.GroupError as problem:
        print(f"schematic: FAIL: {problem}")
        return 1
    return xschem.write(options.output, text_of_drawing, bias.GROUPS)


if __name__ == "__main__":
    sys.exit(main())
