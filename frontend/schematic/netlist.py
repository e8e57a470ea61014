"""xschem netlist reader."""

from pathlib import Path

from .devices import PINS, Device

# Kind of each kit model, by the start of its name
KINDS = (("nfet_", "mos"), ("pfet_", "mos"), ("pnp_", "pnp"), ("res_high_po_", "res"))


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Join continuation lines and drop comments, keeping each line's first number."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append((number, line.strip()))
    return lines


def parameter(words, key, path, number, whole=False):
    """Return one numeric instance parameter, or raise NetlistError."""
    found = [word.split("=", 1)[1] for word in words if word.lower().startswith(key.lower() + "=")]
    if len(found) != 1:
        raise NetlistError(f"{path}:{number}: {'no' if not found else 'more than one'} {key}=")
    try:
        return int(found[0]) if whole else float(found[0])
    except ValueError:
        raise NetlistError(f"{path}:{number}: {key}={found[0]} is not a {'whole ' if whole else ''}number") from None


def device(words, path, number):
    """Return the Device of one instance line, or raise NetlistError."""
    name = words[0]
    models = [index for index, word in enumerate(words) if word.lower().startswith("sky130_fd_pr__")]
    if not models:
        raise NetlistError(f"{path}:{number}: {name} is not a kit device")
    model = words[models[0]][len("sky130_fd_pr__"):]
    kind = next((kind for start, kind in KINDS if model.startswith(start)), None)
    if kind is None:
        raise NetlistError(f"{path}:{number}: {name} is a {model}, which the bias block does not use")
    nets = tuple(words[1:models[0]])
    if len(nets) != len(PINS[kind]):
        raise NetlistError(f"{path}:{number}: {name} has {len(nets)} nets, a {model} has {len(PINS[kind])}")
    rest = words[models[0] + 1:]

    # Check that the kit's two multipliers agree
    mult = parameter(rest, "mult", path, number, whole=True)
    if parameter(rest, "m", path, number, whole=True) != mult:
        raise NetlistError(f"{path}:{number}: {name} has m and mult that differ")
    prefix = name[1:2].upper()
    if not name.upper().startswith("X") or prefix != {"mos": "M", "pnp": "Q", "res": "R"}[kind]:
        raise NetlistError(f"{path}:{number}: {name} does not start with X and the kind's letter")
    if kind == "mos":
        return Device(name[2:], kind, model, nets, parameter(rest, "W", path, number),
                      parameter(rest, "L", path, number), parameter(rest, "nf", path, number, whole=True), mult)
    if kind == "res":
        return Device(name[2:], kind, model, nets, l=parameter(rest, "L", path, number), mult=mult)
    return Device(name[2:], kind, model, nets, mult=mult)


def read(path, cell):
    """Return (ports, [Device]) of one subcircuit of a netlist, or raise NetlistError."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no netlist; run make schematics")
    try:
        text = path.read_text()
    except UnicodeDecodeError as problem:
        raise NetlistError(f"{path}: not a text file ({problem})") from None
    ports, devices, inside, ended = None, [], False, False
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            if ports is not None:
                raise NetlistError(f"{path}:{number}: a second subcircuit {cell}")
            ports, inside = tuple(words[2:]), True
        elif keyword == ".ends" and inside:
            inside, ended = False, True
        elif inside and keyword.startswith("x"):
            devices.append(device(words, path, number))
        elif inside and not keyword.startswith("."):
            raise NetlistError(f"{path}:{number}: {words[0]} is not a subcircuit instance of the kit")
    if ports is None:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    if not ended:
        raise NetlistError(f"{path}: the subcircuit {cell} has no .ends")
    if not devices:
        raise NetlistError(f"{path}: the subcircuit {cell} holds no device")
    return ports, devices
