"""Kit devices of each primitive."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from cells import pattern  # noqa: E402

# Pins of each kind of kit device, in the order of its xschem symbol's netlist line
PINS = {"mos": ("D", "G", "S", "B"), "pnp": ("C", "B", "E"), "res": ("M", "P", "B")}

# Instance prefix of each kind
PREFIX = {"mos": "M", "pnp": "Q", "res": "R"}


class GroupError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    """One kit instance of the schematic: name, kind, model, a net on each pin, and its sizes.

    A MOS device has one finger's W and nf 1, a resistor L, and every kind
    mult, the kit's count of equal devices in parallel.
    """

    name: str
    kind: str
    model: str
    nets: tuple
    w: float = 0.0
    l: float = 0.0
    nf: int = 1
    mult: int = 1

    @property
    def pins(self):
        return dict(zip(PINS[self.kind], self.nets))

    @property
    def instance(self):
        """The instance name in the netlist."""
        return f"X{PREFIX[self.kind]}{self.name}"


def options(text, name):
    """Return {option: value} of a crispcells option string, or raise GroupError."""
    words = re.findall(r"\{[^{}]*\}|[^\s{}]+", text)
    if len(words) % 2 or not all(word.startswith("-") for word in words[::2]):
        raise GroupError(f"{name}: options must come in pairs, -name value: {text}")
    return {key[1:]: value.strip("{}") for key, value in zip(words[::2], words[1::2])}


def number(values, key, name, whole=False):
    """Return one positive option as a number, or raise GroupError."""
    if key not in values:
        raise GroupError(f"{name}: no -{key}")
    try:
        value = int(values[key]) if whole else float(values[key])
    except ValueError:
        raise GroupError(f"{name}: -{key} {values[key]} is not a {'whole ' if whole else ''}number") from None
    if value <= 0:
        raise GroupError(f"{name}: -{key} {values[key]} is not positive")
    return value


def port_nets(group, ports, internal=()):
    """Return {port: net} of a group, internal nets named after the group, or raise GroupError."""
    missing = [port for port in ports if port not in group.nets]
    extra = [port for port in group.nets if port not in ports]
    if missing or extra:
        raise GroupError(f"{group.name}: {group.primitive} has ports {' '.join(ports)}; "
                         f"missing {' '.join(missing) or 'none'}, unknown {' '.join(extra) or 'none'}")
    nets = dict(group.nets)
    nets.update({port: f"{group.name.upper()}_{port}" for port in internal})
    return nets


def rows_of_fingers(name, model, rows, width, length, labels, gates, tie, body):
    """Merge each part's fingers into one kit device, and the dummies by their nets.

    rows holds (row, strips) pairs with the strips' nets; labels gives each
    label of a row its part name, drain and source; gates gives each part's
    gate. A dummy's gate and the strips between dummies are on tie. Every
    device has nf 1 and one finger's W, and mult counts its fingers.
    """
    fingers, dummies = {}, {}
    for row, strips in rows:
        for position, label in enumerate(row):
            left, right = strips[position], strips[position + 1]
            if label == "d":
                nets = (left, right) if right == tie else (right, left)
                dummies[nets] = dummies.get(nets, 0) + 1
                continue

            # Check that the finger lies between its part's drain and source
            part, drain, source = labels[label]
            if {left, right} != {drain, source}:
                raise GroupError(f"{name}: a finger of {part} lies between {left} and {right}, "
                                 f"not {drain} and {source}")
            fingers[part] = fingers.get(part, 0) + 1

    # Name each part, and each kind of dummy
    devices = []
    for part, drain, source in labels.values():
        if part in fingers:
            devices.append(Device(f"{name}_{part}", "mos", model, (drain, gates[part], source, body),
                                  width, length, 1, fingers[part]))
    for index, ((drain, source), mult) in enumerate(sorted(dummies.items()), 1):
        suffix = "dummy" if len(dummies) == 1 else f"dummy{index}"
        devices.append(Device(f"{name}_{suffix}", "mos", model, (drain, tie, source, body), width, length, 1, mult))
    return devices


def mos_device(values, name):
    device = values.get("device", "")
    if device not in ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"):
        raise GroupError(f"{name}: -device {device or '(none)'} is not a MOS device that crispcells draws")
    return device


def pair(group):
    values = options(group.options, group.name)
    nets = port_nets(group, ("DA", "DB", "GA", "GB", "S", "B"))
    model = mos_device(values, group.name)
    style = values.get("pattern", "interdigitated")
    try:
        rows = pattern.pair_rows(style, number(values, "fingers", group.name, True), int(values.get("dummies", "1")))
    except pattern.PatternError as problem:
        raise GroupError(f"{group.name}: {problem}") from None
    rows = [(row, [nets[strip] for strip in pattern.pair_strips(row, style)]) for row in rows]
    labels = {"A": ("a", nets["DA"], nets["S"]), "B": ("b", nets["DB"], nets["S"])}
    return rows_of_fingers(group.name, model, rows, number(values, "w", group.name), number(values, "l", group.name),
                           labels, {"a": nets["GA"], "b": nets["GB"]}, nets["S"], nets["B"])


def mos(group):
    values = options(group.options, group.name)
    nets = port_nets(group, ("D", "G", "S", "B"))
    model = mos_device(values, group.name)
    try:
        row = pattern.mos_row(number(values, "fingers", group.name, True), int(values.get("dummies", "1")))
    except pattern.PatternError as problem:
        raise GroupError(f"{group.name}: {problem}") from None
    strips = [nets[strip] for strip in pattern.island_strips(row, pattern.MOS_NETS, "S")]
    return rows_of_fingers(group.name, model, [(row, strips)], number(values, "w", group.name),
                           number(values, "l", group.name), {"M": ("device", nets["D"], nets["S"])},
                           {"device": nets["G"]}, nets["S"], nets["B"])


def mirror(group):
    values = options(group.options, group.name)
    model = mos_device(values, group.name)
    try:
        nodes = pattern.mirror_nodes(number(values, "ratio", group.name, True),
                                     number(values, "fingers", group.name, True), int(values.get("dummies", "1")))
    except pattern.PatternError as problem:
        raise GroupError(f"{group.name}: {problem}") from None
    units = sorted({node for node in nodes if node != "d"}, key=lambda unit: (unit != "X", len(unit), unit))
    nets = port_nets(group, ("IN", "OUT", "VC", "S", "B"), internal=units)
    mirror_nets, cascode_nets = pattern.mirror_nets(nodes)
    width = number(values, "w", group.name)
    parts = {unit: "input" if unit == "X" else f"output{unit[1:]}" for unit in units}

    # Draw the lower row, gates on IN
    strips = [nets[strip] for strip in pattern.island_strips(nodes, mirror_nets, "S")]
    lower = rows_of_fingers(group.name, model, [(nodes, strips)], width, number(values, "l", group.name),
                            {unit: (parts[unit], nets[unit], nets["S"]) for unit in units},
                            {part: nets["IN"] for part in parts.values()}, nets["S"], nets["B"])

    # Draw the cascode row, gates on VC
    strips = [nets[strip] for strip in pattern.island_strips(nodes, cascode_nets, "S")]
    upper = rows_of_fingers(f"{group.name}_cascode", model, [(nodes, strips)], width,
                            number(values, "cascode_l", group.name),
                            {unit: (parts[unit], nets["IN" if unit == "X" else "OUT"], nets[unit]) for unit in units},
                            {part: nets["VC"] for part in parts.values()}, nets["S"], nets["B"])
    return lower + upper


def pnparray(group):
    values = options(group.options, group.name)
    nets = port_nets(group, ("E1", "E8", "B", "C"))
    device = values.get("device", "")
    if device not in ("pnp_05v5_W0p68L0p68", "pnp_05v5_W3p40L3p40"):
        raise GroupError(f"{group.name}: -device {device or '(none)'} is not a pnp_05v5 device")
    rings = int(values.get("dummy_ring", "1"))
    if rings < 1:
        raise GroupError(f"{group.name}: -dummy_ring {rings} leaves no ring of dummies")

    # Place one unit in the centre, eight around it and a dummy with its emitter on its base elsewhere
    side = 3 + 2 * rings
    return [
        Device(f"{group.name}_one", "pnp", device, (nets["C"], nets["B"], nets["E1"])),
        Device(f"{group.name}_eight", "pnp", device, (nets["C"], nets["B"], nets["E8"]), mult=8),
        Device(f"{group.name}_dummy", "pnp", device, (nets["C"], nets["B"], nets["B"]), mult=side * side - 9),
    ]


def resarray(group):
    values = options(group.options, group.name)
    width = values.get("width", "")
    if width not in pattern.RESARRAY_WIDTHS:
        raise GroupError(f"{group.name}: -width {width or '(none)'} is not one of {', '.join(pattern.RESARRAY_WIDTHS)}")
    length = number(values, "length", group.name)
    segments = number(values, "segments", group.name, True)
    dummies = int(values.get("dummies", "1"))
    try:
        taps = [int(word) for word in values.get("taps", "").split()]
    except ValueError:
        raise GroupError(f"{group.name}: -taps {values.get('taps')} are not whole numbers") from None
    if segments < 2 or not taps or taps != sorted(set(taps)) or taps[0] < 1 or taps[-1] >= segments:
        raise GroupError(f"{group.name}: {segments} segments need taps in rising order from 1 to {segments - 1}, "
                         f"not {taps}")
    if dummies < 1:
        raise GroupError(f"{group.name}: -dummies {dummies} leaves no end dummies")
    ports = ("F",) + tuple(f"T{index}" for index in range(1, len(taps) + 1)) + ("H", "B")
    nets = port_nets(group, ports)

    # String the segments from the foot, with a tap's net at each tap and an inner net elsewhere
    nodes = [nets["F"]]
    for joint in range(1, segments):
        nodes.append(nets[f"T{taps.index(joint) + 1}"] if joint in taps else f"{group.name.upper()}_J{joint}")
    nodes.append(nets["H"])
    model = f"res_high_po_{width.replace('.', 'p')}"
    devices = [Device(f"{group.name}_segment{index}", "res", model, (nodes[index - 1], nodes[index], nets["B"]),
                      l=length) for index in range(1, segments + 1)]
    devices.append(Device(f"{group.name}_dummy", "res", model, (nets["B"],) * 3, l=length, mult=2 * dummies))
    return devices


EXPANDERS = {"pair": pair, "mos": mos, "mirror": mirror, "pnparray": pnparray, "resarray": resarray}


def expand(group):
    """Return the kit devices of one group, or raise GroupError."""
    if group.primitive not in EXPANDERS:
        raise GroupError(f"{group.name}: {group.primitive} is not a primitive that the bias block uses "
                         f"({', '.join(EXPANDERS)})")
    return EXPANDERS[group.primitive](group)


def block(groups):
    """Return every kit device of the groups, or raise GroupError for a group or a name used twice."""
    devices = []
    for group in groups:
        devices += expand(group)
    names = [device.instance.lower() for device in devices]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise GroupError(f"device names used twice: {', '.join(twice)}")
    return devices
