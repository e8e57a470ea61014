"""Geometry check."""

import argparse
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from cells import pattern, table  # noqa: E402

CENTROID_LIMIT_NM = 5.0

# GDS layers of the sky130 kit
TAP = (65, 44)
DIFF = (65, 20)
POLY = (66, 20)
NWELL = (64, 20)
NPLUS = (93, 44)
PPLUS = (94, 20)
CAPM = (89, 44)


POLY_RESISTOR = (66, 13)
PNPID = (82, 44)
RESISTOR_MODEL = "sky130_fd_pr__res_high_po_"


class GeometryError(Exception):
    pass


@dataclass
class Device:
    model: str
    x: float
    y: float
    w: float
    l: float
    gate: str
    terminals: tuple
    line: int
    kind: str = "mos"


@dataclass
class Extraction:
    devices: list
    ports: dict
    step: float


def read_extraction(path):
    """Read the devices and ports of a flat Magic .ext file, in um."""
    if not path.is_file():
        raise GeometryError(f"no extraction file {path}")
    scale = None
    devices, ports, added = [], {}, {}
    try:
        text = path.read_text()
    except UnicodeDecodeError as problem:
        raise GeometryError(f"{path}: not a text file ({problem})") from None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split(None, 1)
        if not words:
            continue
        try:
            if words[0] == "scale":
                scale = float(line.split()[3]) * 1e-8
            elif words[0] == "use":
                raise GeometryError(f"{path}:{number}: the extraction is not flat")
            elif words[0] == "port":
                fields = shlex.split(line)
                ports.setdefault(fields[1], []).append(tuple(int(value) for value in fields[3:7]))
            elif words[0] == "device":
                devices.append(read_device(line, number))

            # Note the length that Magic adds to a drawn resistor body
            elif words[0] == "parameters":
                for word in line.split()[2:]:
                    if word.startswith("l=l+"):
                        added[line.split()[1]] = int(word[4:])
        except (ValueError, IndexError) as problem:
            raise GeometryError(f"{path}:{number}: can't read the line ({problem}): {line.strip()}") from None
    if scale is None:
        raise GeometryError(f"{path}: no scale line")
    for device in devices:
        if device.kind == "res":
            device.l += added.get(device.model, 0)
        device.x *= scale
        device.y *= scale
        device.w *= scale
        device.l *= scale
    ports = {name: [tuple(value * scale for value in box) for box in boxes] for name, boxes in ports.items()}
    return Extraction(devices, ports, scale)


def record_fields(fields):
    """The corner, the name=value parameters and the terminal fields of a device record.

    The substrate's net follows the parameters and is skipped; each
    terminal then gives its net, length and attributes.
    """
    left, bottom = int(fields[3]), int(fields[4])
    index = 7
    parameters = {}
    while "=" in fields[index]:
        name, value = fields[index].split("=", 1)
        parameters[name] = int(value)
        index += 1
    return left, bottom, parameters, fields[index + 1:]


def read_device(line, number):
    """One transistor, MiM capacitor or res_high_po record.

    A transistor gives its gate net and channel terminal nets, a MiM
    capacitor its top plate and bottom plate nets as terminals.
    """
    fields = shlex.split(line)
    if fields[1] == "rsubckt" and fields[2].startswith(RESISTOR_MODEL):
        return read_resistor(fields, number)
    if fields[1] == "msubckt" and "__pnp_" in fields[2]:
        return read_pnp(fields, number)
    if fields[1] == "msubckt":
        kind, wanted = "mos", 3
    elif fields[1] == "csubckt" and fields[2].startswith("sky130_fd_pr__cap_mim"):
        kind, wanted = "mim", 2
    else:
        raise ValueError(f"a {fields[1]} device {fields[2]}, where only transistors, MiM capacitors and res_high_po are expected")
    left, bottom, parameters, terminals = record_fields(fields)
    if len(terminals) != 3 * wanted:
        raise ValueError(f"expected {wanted} terminals, found {len(terminals) / 3:g}")
    x = left + parameters["l"] / 2.0
    y = bottom + parameters["w"] / 2.0
    if kind == "mim":
        return Device(fields[2], x, y, parameters["w"], parameters["l"], "", (terminals[0], terminals[3]), number, kind)
    gate, first, second = terminals[0], terminals[3], terminals[6]
    return Device(fields[2], x, y, parameters["w"], parameters["l"], gate, (first, second), number)


def read_resistor(fields, number):
    """One res_high_po record.

    A res_high_po gives its body's own node as its gate and its two ends
    as terminals. Its width is that of its ends; an end that Magic merged
    into the other, as on a dummy with both ends on B, has length 0.
    """
    left, bottom, parameters, terminals = record_fields(fields)
    if len(terminals) != 9:
        raise ValueError(f"expected a body and 2 ends, found {len(terminals) / 3:g} terminals")
    width = (int(terminals[4]) + int(terminals[7])) / 2.0
    return Device(fields[2], left + parameters["l"] / 2.0, bottom + width / 2.0, width, parameters["l"],
                  terminals[0], (terminals[3], terminals[6]), number, "res")


def read_pnp(fields, number):
    """One pnp record: its base as gate, its emitter and collector as terminals.

    Magic gives a pnp the lower-left corner of its base well as a box
    of one unit, which serves as its place.
    """
    terminals = fields[8:]
    if len(terminals) != 9:
        raise ValueError(f"expected 3 terminals, found {len(terminals) / 3:g}")
    return Device(fields[2], int(fields[3]), int(fields[4]), 0, 0, terminals[0], (terminals[3], terminals[6]), number, "pnp")


def read_layout(path, cell):
    """Load the GDS and return the named cell."""
    if not path.is_file():
        raise GeometryError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise GeometryError(f"{path}: can't read the GDS ({problem})") from None
    top = layout.cell(cell)
    if top is None:
        raise GeometryError(f"{path}: no cell {cell} in the GDS")
    return layout, top


def region(layout, top, layer):
    """Merge a layer; shapes that touch only at a corner stay apart."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged(True, 0)


def labels(layout, top):
    """Text labels of the top cell, as {text: [(x, y)]} in um."""
    found = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            found.setdefault(text.string, []).append((text.x * layout.dbu, text.y * layout.dbu))
    return found


def check_agreement(extraction, layout, top):
    """Confirm that the .ext and the GDS describe the same layout."""
    problems = []
    texts = labels(layout, top)
    for name, boxes in extraction.ports.items():
        for left, bottom, right, top_edge in boxes:
            inside = [(x, y) for x, y in texts.get(name, []) if left - 1e-3 <= x <= right + 1e-3 and bottom - 1e-3 <= y <= top_edge + 1e-3]
            if not inside:
                problems.append(f"port {name} of the extraction has no label in the GDS at ({left:.3f}, {bottom:.3f})")
    places = {"mos": (region(layout, top, POLY) & region(layout, top, DIFF), "gate"),
              "mim": (region(layout, top, CAPM), "MiM capacitor (capm)"),
              "res": (region(layout, top, POLY_RESISTOR), "poly resistor body"),
              "pnp": (region(layout, top, NWELL) & region(layout, top, PNPID), "pnp well")}
    for device in extraction.devices:
        shapes, name = places[device.kind]
        point = db.Point(round(device.x / layout.dbu), round(device.y / layout.dbu))
        if not shapes.interacting(db.Region(db.Box(point, point).enlarged(1))).count():
            problems.append(f"device on line {device.line} of the extraction lies on no {name} of the GDS at ({device.x:.3f}, {device.y:.3f})")
    return problems


def classify_pair(devices):
    """Tell A fingers, B fingers and dummies apart by their nets."""
    groups = {"A": [], "B": [], "dummy": []}
    problems = []
    for device in devices:
        if device.gate == "GA" and "DA" in device.terminals:
            groups["A"].append(device)
        elif device.gate == "GB" and "DB" in device.terminals:
            groups["B"].append(device)
        elif device.gate == "S" and "S" in device.terminals:
            groups["dummy"].append(device)
        else:
            problems.append(f"device on line {device.line} (gate {device.gate}, channel {' '.join(device.terminals)}) belongs to no part of the pair")
    return groups, problems


def centroid(devices):
    return (sum(device.x for device in devices) / len(devices), sum(device.y for device in devices) / len(devices))


def rows(devices):
    """Group devices into rows by their centre y, to the nearest nm."""
    found = {}
    for device in devices:
        found.setdefault(round(device.y * 1000), []).append(device)
    return [sorted(found[key], key=lambda device: device.x) for key in sorted(found)]


def check_ring(layout, top, devices, device_kind):
    """Find a closed tap ring of the right kind around every device.

    A tap strip across the ring, which a tall pair needs for latch-up,
    splits its inside in two, so each device may sit in its own hole of
    the one ring.
    """
    kind = "psub" if device_kind == "nfet" else "nwell"
    boxes = [(device.x, device.y, device.x, device.y) for device in devices]
    return ring_around(layout, top, boxes, kind, 1, "the matched devices")


def body_tap(layout, top, ring_kind):
    """Tap of one kind: p-tap on the substrate, or n-tap in n-well."""
    tap = region(layout, top, TAP)
    if ring_kind == "psub":
        wanted = tap & region(layout, top, PPLUS)
    else:
        wanted = tap & region(layout, top, NPLUS) & region(layout, top, NWELL)
    return wanted.merged(True, 0)


def ring_around(layout, top, boxes, ring_kind, margin, inside):
    """Find one closed psub or nwell tap ring with every box, in um and grown by margin dbu, inside its holes."""
    groups = [db.Box(*(round(value / layout.dbu) for value in box)).enlarged(margin) for box in boxes]
    tap = region(layout, top, TAP)
    wanted = body_tap(layout, top, ring_kind)
    kind = "p-tap" if ring_kind == "psub" else "n-tap in n-well"
    for polygon in wanted.each():
        holes = db.Region([db.Polygon(list(polygon.each_point_hole(hole))) for hole in range(polygon.holes())])
        if holes.is_empty():
            continue
        if all(holes.covering(db.Region(group)).count() for group in groups):
            return None
    if tap.is_empty():
        return "no tap ring: the GDS has no tap at all"
    return f"no closed {kind} ring surrounds {inside}"


def check_sizes(groups, w, l, step):
    """Require the table's w and l on every device of the pair, to half a grid step."""
    problems = []
    for name, devices in groups.items():
        label = "dummy" if name == "dummy" else f"finger {name}"
        for device in devices:
            if abs(device.w - w) > step / 2 or abs(device.l - l) > step / 2:
                problems.append(f"{label} at x = {device.x:.3f} um has w = {device.w:g} um and l = {device.l:g} um, "
                                f"where the table gives w = {w:g} um and l = {l:g} um")
    return problems


def check_pattern(groups, row_list, options):
    """Compare each row, top row first, with the table's pattern and dummies."""
    try:
        wanted = pattern.pair_rows(options.get("pattern", "interdigitated"), int(options["fingers"]), int(options.get("dummies", "1")))
    except pattern.PatternError as problem:
        return [str(problem)]
    names = {id(device): ("d" if name == "dummy" else name) for name, devices in groups.items() for device in devices}
    found = ["".join(names[id(device)] for device in row) for row in reversed(row_list)]
    if found == wanted:
        return []
    problems = []
    for index in range(max(len(found), len(wanted))):
        seen = found[index] if index < len(found) else "nothing"
        expected = wanted[index] if index < len(wanted) else "nothing"
        if seen != expected:
            problems.append(f"row {index + 1} from the top reads {seen} where the table's pattern gives {expected} (d is a dummy)")
    return problems


def check_pair(cell, options, extraction, layout, top):
    """Check one pair cell and return its problems and figures."""
    if not extraction.devices:
        return ["the extraction lists no devices"], {}
    groups, problems = classify_pair(extraction.devices)
    fingers = int(options["fingers"])
    for name in ("A", "B"):
        if not groups[name]:
            problems.append(f"no {name} fingers found (drain D{name}, gate G{name})")
        elif len(groups[name]) != fingers:
            problems.append(f"{len(groups[name])} {name} fingers found where the table gives {fingers}")
    figures = {}
    if groups["A"] and groups["B"]:
        ax, ay = centroid(groups["A"])
        bx, by = centroid(groups["B"])
        offset = ((ax - bx) ** 2 + (ay - by) ** 2) ** 0.5 * 1000
        figures["centroid_offset_nm"] = offset
        if offset > CENTROID_LIMIT_NM + 1e-9:
            problems.append(f"the centroids of A and B are {offset:.1f} nm apart, more than {CENTROID_LIMIT_NM:g} nm")

    # Check the size of every finger and dummy
    problems += check_sizes(groups, float(options["w"]), float(options["l"]), extraction.step)

    # Check both ends of every row
    members = groups["A"] + groups["B"] + groups["dummy"]
    row_list = rows(members)
    figures["rows"] = len(row_list)
    for row in row_list:
        for end, device in (("left", row[0]), ("right", row[-1])):
            if device not in groups["dummy"]:
                problems.append(f"the row at y = {device.y:.3f} um ends on the {end} in a matched finger, not a tied-off dummy")

    # Compare the order of every row with the declared pattern
    problems += check_pattern(groups, row_list, options)

    # Check the ring around the matched fingers, or the body tap without one
    kind = "psub" if options["device"].startswith("nfet") else "nwell"
    if options.get("ring", "1") == "0":
        if body_tap(layout, top, kind).is_empty():
            problems.append("no body tap of the right kind, which -ring 0 draws below the pair")
    elif groups["A"] or groups["B"]:
        ring = check_ring(layout, top, groups["A"] + groups["B"], options["device"].split("_")[0])
        if ring:
            problems.append(ring)
    return problems, figures


def check_ring_cell(cell, options, extraction, layout, top):
    """Check one ring cell: a closed ring of its kind around its box, and no devices."""
    problems = []
    if extraction.devices:
        problems.append(f"the extraction lists {len(extraction.devices)} devices where a ring has none")
    try:
        box = [float(value) for value in options["box"].split()]
    except (KeyError, ValueError):
        return [f"the table gives no box of four numbers for the ring ({options.get('box')})"], {}
    if len(box) != 4:
        return [f"the table gives no box of four numbers for the ring ({options.get('box')})"], {}
    ring = ring_around(layout, top, [box], options.get("kind", "psub"), 0, "the table's box")
    if ring:
        problems.append(ring)
    return problems, {"rings": 0 if ring else 1}


def array_options(options):
    """Read an array's table options: unit, weights, dummy rings and bottom plate net."""
    try:
        unit = float(options["unit"])
        weights = [int(word) for word in options["weights"].split()]
        rings = int(options.get("dummy_ring", "1"))
    except (KeyError, ValueError):
        raise GeometryError(f"the table gives no unit, weights and dummy rings that can be read ({options})") from None
    if unit <= 0 or rings < 1 or not weights or min(weights) < 1:
        raise GeometryError(f"the table gives no unit, weights and dummy rings that can be read ({options})")
    bottom = options.get("bottom", "ground")
    return unit, weights, rings, "G" if bottom == "ground" else bottom


def classify_array(devices, bits, bottom):
    """Sort the units of an array into bits and dummies by their plate nets."""
    groups = {bit: [] for bit in range(bits)}
    dummies, problems = [], []
    ports = {f"T{bit}": bit for bit in range(bits)}
    for device in devices:
        top_net, bottom_net = device.terminals
        place = f"({device.x:.3f}, {device.y:.3f})"
        if device.kind != "mim":
            problems.append(f"device on line {device.line} ({device.model}) at {place} is no MiM capacitor")
        elif top_net in ports:
            groups[ports[top_net]].append(device)
            if bottom_net != bottom:
                problems.append(f"the unit of bit {ports[top_net]} at {place} has its bottom plate on {bottom_net}, not {bottom}")
        elif top_net == "G":
            dummies.append(device)
            if bottom_net != "G":
                problems.append(f"the dummy at {place} has its bottom plate on {bottom_net}, not G")
        else:
            problems.append(f"the unit at {place} has its top plate on {top_net}, neither a bit's port T0 to T{bits - 1} nor G as a dummy's")
    return groups, dummies, problems


def check_caparray(cell, options, extraction, layout, top):
    """Check one capacitor array cell and return its problems and figures."""
    try:
        unit, weights, rings, bottom = array_options(options)
        row = pattern.caparray_row(weights)
        couples, _ = pattern.caparray_couples(weights)
    except (GeometryError, pattern.PatternError) as problem:
        return [str(problem)], {}
    if not extraction.devices:
        return ["the extraction lists no devices"], {}
    bits = len(weights)
    groups, dummies, problems = classify_array(extraction.devices, bits, bottom)
    units = [device for group in groups.values() for device in group] + dummies

    # Check the size of every unit
    for device in units:
        if abs(device.w - unit) > extraction.step / 2 or abs(device.l - unit) > extraction.step / 2:
            problems.append(f"the unit at ({device.x:.3f}, {device.y:.3f}) is {device.l:g} by {device.w:g} um, where the table gives {unit:g} um")

    # Count the units of each bit
    for bit, group in groups.items():
        wanted = weights[bits - 1 - bit]
        if len(group) != wanted:
            problems.append(f"bit {bit} (T{bit}) has {len(group)} units where the weights give {wanted}")
    figures = {"units": len(units), "dummies": len(dummies)}
    if not any(groups.values()):
        return problems + ["no active units found (top plates on T0 and up)"], figures

    # Measure each bit's centroid from the centre, or with its mirror partner's
    centre_x = (min(device.x for device in units) + max(device.x for device in units)) / 2
    centre_y = (min(device.y for device in units) + max(device.y for device in units)) / 2
    offsets = {bit: [coordinate - middle for coordinate, middle in zip(centroid(group), (centre_x, centre_y))]
               for bit, group in groups.items() if group}
    partner = {left: right for left, right in couples} | {right: left for left, right in couples}
    worst = 0.0
    for bit, (dx, dy) in offsets.items():
        if bit in partner and partner[bit] not in offsets:
            continue
        if bit in partner:
            other_x, other_y = offsets[partner[bit]]
            offset = ((dx + other_x) ** 2 / 4 + dy ** 2) ** 0.5 * 1000
            where = f"the centroids of bits {bit} and {partner[bit]} are not mirrored about the array centre: their midpoint is"
        else:
            offset = (dx ** 2 + dy ** 2) ** 0.5 * 1000
            where = f"the centroid of bit {bit} is"
        worst = max(worst, offset)
        if offset > CENTROID_LIMIT_NM + 1e-9:
            problems.append(f"{where} {offset:.1f} nm from the array centre, more than {CENTROID_LIMIT_NM:g} nm")
    figures["centroid_offset_nm"] = worst

    # Read the active row with its end dummies against the declared pattern
    row_y = sorted(device.y for group in groups.values() for device in group)[len(row) // 2]
    members = sorted((device for device in units if abs(device.y - row_y) < 1e-3), key=lambda device: device.x)
    names = {id(device): str(bit) for bit, group in groups.items() for device in group}
    found = " ".join(names.get(id(device), "d") for device in members)
    wanted = " ".join(["d"] * rings + [str(bit) for bit in row] + ["d"] * rings)
    if found != wanted:
        problems.append(f"the active row reads {found} where the table's pattern gives {wanted} (d is a dummy)")

    # Find every position of the dummy ring on the grid that the outer units span
    pitch_x = (max(device.x for device in units) - min(device.x for device in units)) / (len(row) + 2 * rings - 1)
    pitch_y = (max(device.y for device in units) - min(device.y for device in units)) / (2 * rings)
    if pitch_x <= 0 or pitch_y <= 0:
        problems.append("the units do not span a grid of rows and columns")
    else:
        # Allow a quarter pitch, so that a unit moved a little is still found
        start = centre_x - (len(row) - 1) / 2 * pitch_x
        places = {}
        for device in units:
            column, level = round((device.x - start) / pitch_x), round((device.y - row_y) / pitch_y)
            places[column, level] = device
            if abs(start + column * pitch_x - device.x) > pitch_x / 4 or abs(row_y + level * pitch_y - device.y) > pitch_y / 4:
                problems.append(f"the unit at ({device.x:.3f}, {device.y:.3f}) lies off the array's grid")
        dummy_ids = {id(device) for device in dummies}
        empty = [(column, level) for level in range(-rings, rings + 1) for column in range(-rings, len(row) + rings)
                 if (level or not 0 <= column < len(row)) and id(places.get((column, level))) not in dummy_ids]
        for column, level in empty[:5]:
            problems.append(f"the dummy ring holds no dummy at ({start + column * pitch_x:.3f}, {row_y + level * pitch_y:.3f}), "
                            f"column {column + rings + 1} of {len(row) + 2 * rings} and row {rings - level + 1} of {2 * rings + 1} from the top")
        if len(empty) > 5:
            problems.append(f"the dummy ring misses {len(empty) - 5} more dummies")

    # Find the closed p-tap ring around every unit
    boxes = [(device.x - device.l / 2, device.y - device.w / 2, device.x + device.l / 2, device.y + device.w / 2) for device in units]
    ring = ring_around(layout, top, boxes, "psub", 1, "the array")
    if ring:
        problems.append(ring)
    return problems, figures


SWITCH_PORTS = ("A", "B", "CLK", "VDD", "VSS")
SWITCH_INVERTER_L = 0.15


def switch_options(options):
    """Read a switch's table options: kind, w, l and whether it has dummies."""
    try:
        kind, w, l = options["kind"], float(options["w"]), float(options["l"])
        dummies = {"1": True, "0": False}[options.get("dummies", "1")]
    except (KeyError, ValueError):
        raise GeometryError(f"the table gives no kind, w, l and dummies that can be read ({options})") from None
    if kind not in ("nfet", "cmos") or w <= 0 or l <= 0:
        raise GeometryError(f"the table gives no kind, w, l and dummies that can be read ({options})")
    return kind, w, l, dummies


def device_type(device):
    """nfet or pfet, from the model name."""
    return "pfet" if "pfet" in device.model else "nfet"


def describe_device(device):
    return f"{device_type(device)} at ({device.x:.3f}, {device.y:.3f}) (gate {device.gate}, channel {' '.join(device.terminals)})"


def find_inverter(devices):
    """Find the drive inverter: an nfet from VSS and a pfet from VDD, both gated by CLK, with one drain net."""
    halves = {}
    for kind, supply in (("nfet", "VSS"), ("pfet", "VDD")):
        halves[kind] = [device for device in devices if device_type(device) == kind and device.gate == "CLK"
                        and supply in device.terminals and not set(device.terminals) & {"A", "B"}]
    for low in halves["nfet"]:
        drain = low.terminals[1] if low.terminals[0] == "VSS" else low.terminals[0]
        for high in halves["pfet"]:
            if drain in high.terminals and drain not in SWITCH_PORTS:
                return low, high, drain
    return None


def switch_size_problems(label, device, w, l, step):
    """Name a device whose w or l differs from the expected one by more than half a grid step."""
    if abs(device.w - w) > step / 2 or abs(device.l - l) > step / 2:
        return [f"{label} at ({device.x:.3f}, {device.y:.3f}) has w = {device.w:g} um and l = {device.l:g} um, "
                f"where it should have w = {w:g} um and l = {l:g} um"]
    return []


def check_switch(cell, options, extraction, layout, top):
    """Check one switch cell and return its problems and figures."""
    try:
        kind, w, l, dummies = switch_options(options)
    except GeometryError as problem:
        return [str(problem)], {}
    if not extraction.devices:
        return ["the extraction lists no devices"], {}
    step, problems = extraction.step, []

    # Find the inverter that makes CLKB from CLK
    inverter = find_inverter(extraction.devices)
    if inverter is None:
        return ["no drive inverter found: an nfet from VSS and a pfet from VDD, both gated by CLK, "
                "with their drains on one inner net"], {}
    low, high, clkb = inverter
    problems += switch_size_problems("the inverter's nfet", low, w / 2, SWITCH_INVERTER_L, step)
    problems += switch_size_problems("the inverter's pfet", high, w, SWITCH_INVERTER_L, step)
    used = {id(low), id(high)}

    # Find each switch device and the dummies beside it
    port_x = {name: sum((box[0] + box[2]) / 2 for box in boxes) / len(boxes)
              for name, boxes in extraction.ports.items() if name in ("A", "B")}
    kinds = ("nfet", "pfet") if kind == "cmos" else ("nfet",)
    phases = {"nfet": ("CLK", clkb), "pfet": (clkb, "CLK")}
    figures = {"switches": 0, "dummies": 0}
    def name(net):
        return "CLKB" if net == clkb else net

    for device_kind in kinds:
        gate, other = phases[device_kind]
        switches = [device for device in extraction.devices if id(device) not in used and device_type(device) == device_kind
                    and device.gate == gate and sorted(device.terminals) == ["A", "B"]]
        if len(switches) != 1:
            problems.append(f"{len(switches)} {device_kind} switch devices from A to B gated by {name(gate)} found where one is expected")
            continue
        switch = switches[0]
        used.add(id(switch))
        figures["switches"] += 1
        problems += switch_size_problems(f"the {device_kind} switch", switch, w, l, step)

        # Sort the shorted devices of this kind by the net of their source and drain
        for net in ("A", "B"):
            shorted = [device for device in extraction.devices if id(device) not in used and device_type(device) == device_kind
                       and device.terminals == (net, net)]
            used.update(id(device) for device in shorted)
            for device in shorted:
                if device.gate != other:
                    problems.append(f"the {device_kind} dummy on {net} at ({device.x:.3f}, {device.y:.3f}) has its gate on "
                                    f"{name(device.gate)}, not on {name(other)}, the phase opposite its switch's")
            found = [device for device in shorted if device.gate == other]
            figures["dummies"] += len(found)
            wanted = 1 if dummies else 0
            if len(found) != wanted:
                problems.append(f"{len(found)} {device_kind} dummies with source and drain on {net} and gate on {name(other)} "
                                f"found where the table gives {wanted}")
            for device in found:
                problems += switch_size_problems(f"the {device_kind} dummy on {net}", device, w / 2, l, step)

                # Require the dummy beside the switch, on the side of its own port
                if abs(device.y - switch.y) > step / 2:
                    problems.append(f"the {device_kind} dummy on {net} at ({device.x:.3f}, {device.y:.3f}) is not in the row "
                                    f"of its switch at y = {switch.y:.3f} um")
                if net in port_x and (device.x - switch.x) * (port_x[net] - switch.x) <= 0:
                    problems.append(f"the {device_kind} dummy on {net} at ({device.x:.3f}, {device.y:.3f}) is not on the side "
                                    f"of the switch at x = {switch.x:.3f} um where port {net} is")

    # Name every device that belongs to no part of the switch
    for device in extraction.devices:
        if id(device) not in used:
            problems.append(f"the {describe_device(device)} belongs to no part of the switch")

    # Find the closed ring of each body around its devices
    for device_kind, ring_kind in (("nfet", "psub"), ("pfet", "nwell")):
        boxes = [(device.x, device.y, device.x, device.y) for device in extraction.devices if device_type(device) == device_kind]
        ring = ring_around(layout, top, boxes, ring_kind, 1, f"the {device_kind} devices")
        if ring:
            problems.append(ring)
    return problems, figures




# Single devices and mirrors: rows of islands, told apart by their nets

def table_numbers(options, names):
    """Read whole numbers and lengths of a table entry, or fail naming them."""
    try:
        values = {name: (float if kind == "real" else int)(options[name] if default is None else options.get(name, default))
                  for name, kind, default in names}
    except (KeyError, ValueError):
        listed = ", ".join(f"-{name}" for name, _, _ in names)
        raise GeometryError(f"the table gives no {listed} that can be read ({options})") from None
    if any(not value > 0 for value in values.values()):
        raise GeometryError(f"the table gives a value below 1 or 0 um ({options})")
    return values


def classify_rows(devices, kinds):
    """Sort devices into kinds by gate and channel nets; dummies have their gate and one side on S.

    kinds maps a name to (gate, {channel nets}).
    """
    groups = {name: [] for name in kinds}
    groups["dummy"] = []
    problems = []
    for device in devices:
        found = next((name for name, (gate, channel) in kinds.items()
                      if device.gate == gate and set(device.terminals) == channel and len(device.terminals) == 2), None)
        if found:
            groups[found].append(device)
        elif device.gate == "S" and "S" in device.terminals:
            groups["dummy"].append(device)
        else:
            problems.append(f"device on line {device.line} (gate {device.gate}, channel {' '.join(device.terminals)}) "
                            f"at ({device.x:.3f}, {device.y:.3f}) belongs to no part of the cell")
    return groups, problems


def check_rows(row_list, names, wanted, dummy):
    """Compare each row, top row first, with the declared pattern; each row must end in dummies."""
    problems = []
    for row in row_list:
        for end, device in (("left", row[0]), ("right", row[-1])):
            if names[id(device)] != dummy:
                problems.append(f"the row at y = {device.y:.3f} um ends on the {end} in a matched finger, not a tied-off dummy")
    found = ["".join(names[id(device)] for device in row) for row in reversed(row_list)]
    for index in range(max(len(found), len(wanted))):
        seen = found[index] if index < len(found) else "nothing"
        expected = wanted[index] if index < len(wanted) else "nothing"
        if seen != expected:
            problems.append(f"row {index + 1} from the top reads {seen} where the table's pattern gives {expected} (d is a dummy)")
    return problems


def check_size_list(devices, label, w, l, step):
    """Require w and l on every device, to half a grid step."""
    return [f"{label} at ({device.x:.3f}, {device.y:.3f}) has w = {device.w:g} um and l = {device.l:g} um, "
            f"where the table gives w = {w:g} um and l = {l:g} um"
            for device in devices if abs(device.w - w) > step / 2 or abs(device.l - l) > step / 2]


def tap_bands(layout, top, devices, kind):
    """Find a body tap band above every device and one below, each as wide as the devices' span."""
    wanted = body_tap(layout, top, kind)
    name = "p-tap" if kind == "psub" else "n-tap in n-well"
    if wanted.is_empty():
        return [f"no body tap of the right kind ({name}), which -ring 0 draws above and below the rows"]
    dbu = layout.dbu
    left = min(device.x - device.l / 2 for device in devices) / dbu
    right = max(device.x + device.l / 2 for device in devices) / dbu
    lowest = min(device.y - device.w / 2 for device in devices) / dbu
    highest = max(device.y + device.w / 2 for device in devices) / dbu
    boxes = [polygon.bbox() for polygon in wanted.each()]
    problems = []
    for side, beyond in (("above", lambda box: box.bottom >= highest), ("below", lambda box: box.top <= lowest)):
        if not any(beyond(box) and box.left <= left and box.right >= right for box in boxes):
            problems.append(f"no {name} band {side} the rows, which -ring 0 draws in place of the ring")
    return problems


def check_body(options, layout, top, fingers):
    """The closed ring around the fingers, or with -ring 0 the tap bands above and below."""
    kind = "psub" if options["device"].startswith("nfet") else "nwell"
    if not fingers:
        return []
    if options.get("ring", "1") == "0":
        return tap_bands(layout, top, fingers, kind)
    ring = check_ring(layout, top, fingers, options["device"].split("_")[0])
    return [ring] if ring else []


def check_mos(cell, options, extraction, layout, top):
    """Check one single-device cell and return its problems and figures."""
    try:
        numbers = table_numbers(options, [("w", "real", None), ("l", "real", None),
                                          ("fingers", "int", None), ("dummies", "int", "1")])
        wanted = pattern.mos_row(numbers["fingers"], numbers["dummies"])
    except (GeometryError, pattern.PatternError) as problem:
        return [str(problem)], {}
    if not extraction.devices:
        return ["the extraction lists no devices"], {}
    groups, problems = classify_rows(extraction.devices, {"M": ("G", {"D", "S"})})
    if not groups["M"]:
        problems.append("no fingers found (gate G, channel D and S)")
    elif len(groups["M"]) != numbers["fingers"]:
        problems.append(f"{len(groups['M'])} fingers found where the table gives {numbers['fingers']}")

    # Check the sizes, the row and its ends, and the body
    for name, label in (("M", "finger"), ("dummy", "dummy")):
        problems += check_size_list(groups[name], label, numbers["w"], numbers["l"], extraction.step)
    members = groups["M"] + groups["dummy"]
    row_list = rows(members)
    names = {id(device): "M" for device in groups["M"]} | {id(device): "d" for device in groups["dummy"]}
    problems += check_rows(row_list, names, [wanted], "d")
    problems += check_body(options, layout, top, groups["M"])
    return problems, {"fingers": len(groups["M"]), "rows": len(row_list)}


def mirror_kinds(ratio):
    """Gate and channel nets of each kind of mirror finger, by row and by its unit's node."""
    kinds = {}
    for node in ["X"] + [f"Y{unit}" for unit in range(1, ratio + 1)]:
        kinds[f"mirror {node}"] = ("IN", {"S", node})
        kinds[f"cascode {node}"] = ("VC", {node, "IN" if node == "X" else "OUT"})
    return kinds


def mirror_groups(ratio):
    """Groups of output units whose centroid must be the input unit's.

    Each unit of an odd ratio has its two halves on both sides of the
    input, and each unit of an even ratio its mirror image.
    """
    if ratio % 2:
        return [(f"Y{unit}",) for unit in range(1, ratio + 1)]
    return [(f"Y{unit}", f"Y{ratio + 1 - unit}") for unit in range(1, ratio // 2 + 1)]


def check_nodes(row, wanted, kind_of, row_name):
    """Compare the node of each island's fingers in one row with the pattern's, island by island."""
    problems, island = [], 0
    for start in range(len(wanted)):
        if wanted[start] == "d" or (start > 0 and wanted[start - 1] != "d"):
            continue
        island += 1
        end = start
        while end < len(wanted) and wanted[end] != "d":
            end += 1
        found = sorted({kind_of[id(device)].split()[-1] for device in row[start:end]} - {"dummy"})
        if found != [wanted[start]]:
            problems.append(f"island {island} from the left of the {row_name} row holds fingers of {' and '.join(found) or 'no unit'} "
                            f"where the pattern gives {wanted[start]}")
    return problems


def check_mirror(cell, options, extraction, layout, top):
    """Check one mirror cell and return its problems and figures."""
    try:
        numbers = table_numbers(options, [("w", "real", None), ("l", "real", None), ("cascode_l", "real", None),
                                          ("ratio", "int", None), ("fingers", "int", None), ("dummies", "int", "1")])
        wanted = pattern.mirror_row(numbers["ratio"], numbers["fingers"], numbers["dummies"])
        wanted_nodes = pattern.mirror_nodes(numbers["ratio"], numbers["fingers"], numbers["dummies"])
    except (GeometryError, pattern.PatternError) as problem:
        return [str(problem)], {}
    if not extraction.devices:
        return ["the extraction lists no devices"], {}
    kinds = mirror_kinds(numbers["ratio"])
    groups, problems = classify_rows(extraction.devices, kinds)

    # Count the fingers of each unit in both rows, each unit on its own node
    for name, (gate, channel) in kinds.items():
        row_name, node = name.split()
        unit = "the input unit X" if node == "X" else f"output unit {node}"
        where = f"{row_name} fingers of {unit} (gate {gate}, channel {' and '.join(sorted(channel))})"
        if not groups[name]:
            problems.append(f"no {where} found")
        elif len(groups[name]) != numbers["fingers"]:
            problems.append(f"{len(groups[name])} {where} found where the table gives {numbers['fingers']}")

    # Check the sizes: the mirror row has l, the cascode row cascode_l
    w, step = numbers["w"], extraction.step
    for name in kinds:
        length = numbers["l"] if name.startswith("mirror") else numbers["cascode_l"]
        problems += check_size_list(groups[name], f"{name.split()[0]} finger", w, length, step)
    row_list = rows([device for group in groups.values() for device in group])
    kind_of = {id(device): name for name, devices in groups.items() for device in devices}
    for index, row in enumerate(row_list):
        dummies = [device for device in row if kind_of[id(device)] == "dummy"]
        if len(row_list) == 2:
            problems += check_size_list(dummies, "dummy", w, [numbers["l"], numbers["cascode_l"]][index], step)
        else:
            problems += [problem for device in dummies
                         for problem in check_size_list([device], "dummy", w, numbers["l"], step)
                         if check_size_list([device], "dummy", w, numbers["cascode_l"], step)]

    # Read each row, the cascode row on top, against the declared pattern
    names = {key: "d" if name == "dummy" else ("I" if name.endswith(" X") else "O") for key, name in kind_of.items()}
    problems += check_rows(row_list, names, [wanted, wanted], "d")
    if len(row_list) == 2:
        for row, kind, other in ((row_list[0], "mirror", "cascode"), (row_list[1], "cascode", "mirror")):
            for device in row:
                if kind_of[id(device)].startswith(other):
                    problems.append(f"a {other} finger at ({device.x:.3f}, {device.y:.3f}) lies in the {kind} row")
            if len(row) == len(wanted_nodes):
                problems += check_nodes(row, wanted_nodes, kind_of, kind)

    # Compare the centroid of each output unit, with its mirror image for an even ratio, with the input unit's
    figures = {"rows": len(row_list)}
    worst = None
    for kind in ("mirror", "cascode"):
        inputs = groups[f"{kind} X"]
        for group in mirror_groups(numbers["ratio"]):
            outputs = [device for node in group for device in groups[f"{kind} {node}"]]
            if not inputs or not outputs:
                continue
            (ix, iy), (ox, oy) = centroid(inputs), centroid(outputs)
            offset = ((ix - ox) ** 2 + (iy - oy) ** 2) ** 0.5 * 1000
            worst = offset if worst is None else max(worst, offset)
            if offset > CENTROID_LIMIT_NM + 1e-9:
                units = f"output units {' and '.join(group)}" if len(group) > 1 else f"output unit {group[0]}"
                problems.append(f"the centroid of {units} in the {kind} row is {offset:.1f} nm from the input unit's, "
                                f"more than {CENTROID_LIMIT_NM:g} nm")
    if worst is not None:
        figures["centroid_offset_nm"] = worst

    # Check the ring, or the tap bands without one
    fingers = [device for name in kinds for device in groups[name]]
    problems += check_body(options, layout, top, fingers)
    return problems, figures




# pnp arrays: a centre unit and eight around it, told apart by their emitter nets

PNPARRAY_DEVICES = ("pnp_05v5_W0p68L0p68", "pnp_05v5_W3p40L3p40")
PNPARRAY_GROUPS = {"E1": "1", "E8": "N"}


def pnparray_options(options):
    """Read a pnp array's table options: the device, the ratio and the dummy rings."""
    device = options.get("device")
    try:
        ratio = int(options.get("ratio", "8"))
        rings = int(options.get("dummy_ring", "1"))
    except ValueError:
        raise GeometryError(f"the table gives no device, ratio and dummy rings that can be read ({options})") from None
    if device not in PNPARRAY_DEVICES or ratio != 8 or rings < 1:
        raise GeometryError(f"the table gives no device, ratio and dummy rings that can be read ({options})")
    return device, ratio, rings


def classify_pnparray(devices, model):
    """Sort the devices into the centre unit, the eight and the dummies by their nets.

    Every device has its base on B and its collector on C. A unit has
    its emitter on E1 or E8, and a dummy on B, where it carries no
    current.
    """
    groups = {"1": [], "N": [], "d": []}
    problems = []
    for device in devices:
        emitter, collector = device.terminals
        place = f"({device.x:.3f}, {device.y:.3f})"
        if device.kind != "pnp" or device.model != model:
            problems.append(f"device on line {device.line} ({device.model}) at {place} is no {model}")
            continue
        wrong = [f"its {name} on {net}, not {wanted}" for name, net, wanted in
                 (("base", device.gate, "B"), ("collector", collector, "C")) if net != wanted]
        if emitter in PNPARRAY_GROUPS:
            groups[PNPARRAY_GROUPS[emitter]].append(device)
            if wrong:
                problems.append(f"the unit of {emitter} at {place} has {' and '.join(wrong)}")
        elif emitter == device.gate:
            groups["d"].append(device)
            if wrong:
                problems.append(f"the dummy at {place} has {' and '.join(wrong)}")
        else:
            problems.append(f"the device at {place} has its emitter on {emitter}, which is neither E1 nor E8 "
                            f"nor its base {device.gate}, so as a dummy it would carry current")
    return groups, problems


def pnparray_centres(layout, top, devices):
    """The centre of each device's base well in um, from the GDS."""
    wells = [polygon.bbox() for polygon in (region(layout, top, NWELL) & region(layout, top, PNPID)).each()]
    centres = {}
    for device in devices:
        point = db.Point(round(device.x / layout.dbu), round(device.y / layout.dbu))
        found = [box for box in wells if box.enlarged(1).contains(point)]
        if found:
            centre = found[0].center()
            centres[id(device)] = (centre.x * layout.dbu, centre.y * layout.dbu, found[0])
    return centres


def check_pnparray(cell, options, extraction, layout, top):
    """Check one pnp array cell and return its problems and figures."""
    try:
        device, ratio, rings = pnparray_options(options)
        wanted = pattern.pnparray_grid(rings)
    except (GeometryError, pattern.PatternError) as problem:
        return [str(problem)], {}
    if not extraction.devices:
        return ["the extraction lists no devices"], {}
    groups, problems = classify_pnparray(extraction.devices, f"sky130_fd_pr__{device}")

    # Count the units of each group
    for emitter, name in PNPARRAY_GROUPS.items():
        count = 1 if name == "1" else ratio
        if len(groups[name]) != count:
            problems.append(f"{len(groups[name])} units with the emitter on {emitter} found where the table gives {count}")
    figures = {"units": len(groups["1"]) + len(groups["N"]), "dummies": len(groups["d"])}

    # Compare the centre unit's place with the centroid of the eight
    if groups["1"] and groups["N"]:
        (cx, cy), (nx, ny) = centroid(groups["1"]), centroid(groups["N"])
        offset = ((cx - nx) ** 2 + (cy - ny) ** 2) ** 0.5 * 1000
        figures["centroid_offset_nm"] = offset
        if offset > CENTROID_LIMIT_NM + 1e-9:
            problems.append(f"the centroid of the E8 units is {offset:.1f} nm from the E1 unit, more than {CENTROID_LIMIT_NM:g} nm")

    # Read the grid that the devices span against the table's pattern
    members = groups["1"] + groups["N"] + groups["d"]
    size = len(wanted)
    if not members:
        return problems, figures
    left, right = min(device.x for device in members), max(device.x for device in members)
    bottom, highest = min(device.y for device in members), max(device.y for device in members)
    pitch_x, pitch_y = (right - left) / (size - 1), (highest - bottom) / (size - 1)
    if pitch_x <= 0 or pitch_y <= 0:
        return problems + [f"the devices do not span a grid of {size} rows and columns"], figures
    names = {id(device): name for name, group in groups.items() for device in group}
    places = {}
    for member in members:
        column, row = round((member.x - left) / pitch_x), round((highest - member.y) / pitch_y)

        # Allow a quarter pitch, so that a unit moved a little is still found
        if abs(left + column * pitch_x - member.x) > pitch_x / 4 or abs(highest - row * pitch_y - member.y) > pitch_y / 4:
            problems.append(f"the device at ({member.x:.3f}, {member.y:.3f}) lies off the array's grid")
        places.setdefault((row, column), []).append(member)
    for row in range(size):
        found = "".join("".join(names[id(member)] for member in places.get((row, column), [])) or "-" for column in range(size))
        if found != wanted[row]:
            problems.append(f"row {row + 1} of {size} from the top reads {found} where the table's pattern gives {wanted[row]} "
                            f"(1 the E1 unit, N an E8 unit, d a dummy, - nothing)")

    # Find the closed p-tap ring outside the grid of the units' own collector rings
    centres = pnparray_centres(layout, top, members)
    if len(centres) != len(members):
        return problems + ["the GDS has no pnp well at the place of every device"], figures
    half_x, half_y = pitch_x / 2, pitch_y / 2
    xs = [centre[0] for centre in centres.values()]
    ys = [centre[1] for centre in centres.values()]
    grid = db.Box(*(round(value / layout.dbu) for value in
                    (min(xs) - half_x, min(ys) - half_y, max(xs) + half_x, max(ys) + half_y)))
    outside = (body_tap(layout, top, "psub") - db.Region(grid)).merged(True, 0)
    wells = [centre[2] for centre in centres.values()]
    closed = False
    for polygon in outside.each():
        holes = db.Region([db.Polygon(list(polygon.each_point_hole(hole))) for hole in range(polygon.holes())])
        if all(holes.covering(db.Region(well)).count() for well in wells):
            closed = True
    if not closed:
        problems.append("no closed p-tap ring surrounds the grid outside the units' own collector rings")
    figures["rings"] = 1 if closed else 0
    return problems, figures




# Resistor arrays: segments told apart by their ends' nets


def resarray_options(options):
    """Read a resistor array's table options: width, length, segments, taps and dummies."""
    try:
        return pattern.resarray_options(options)
    except pattern.PatternError:
        raise GeometryError(f"the table gives no width, length, segments, taps and dummies that can be read ({options})") from None


def row_axis(devices):
    """Index of the coordinate that runs along a row of devices: 1 when the row runs up, 0 when across."""
    spans = [max(getattr(device, axis) for device in devices) - min(getattr(device, axis) for device in devices)
             for axis in ("x", "y")]
    return 1 if spans[1] >= spans[0] else 0


def follow_string(actives, parts):
    """Follow the string from F to H through the segments' ends.

    Return {id(segment): part} with part 0 from F to T1, part 1 from T1
    to T2 and so on, and the problems found.
    """
    joined = {}
    for device in actives:
        for net in set(device.terminals):
            joined.setdefault(net, []).append(device)
    found, problems = {}, []
    if len(joined.get("F", [])) != 1:
        return found, [f"F joins {len(joined.get('F', []))} segments, where the string's foot joins one"]
    device, net, part = joined["F"][0], "F", 0
    while True:
        found[id(device)] = part
        first, second = device.terminals
        if first == second:
            problems.append(f"the segment at ({device.x:.3f}, {device.y:.3f}) has both ends on {first}")
            break
        following = second if first == net else first
        if following == "H":
            break
        if following.startswith("T") and following[1:].isdigit():
            if int(following[1:]) != part + 1:
                problems.append(f"the string meets {following} after {'F' if part == 0 else f'T{part}'}, not T{part + 1}")
                break
            part += 1
        ahead = [other for other in joined.get(following, []) if id(other) not in found]
        if len(ahead) != 1:
            problems.append(f"net {following} joins {len(joined.get(following, []))} segments, where the string joins two")
            break
        device, net = ahead[0], following
    if part != parts - 1 and not problems:
        problems.append(f"the string from F to H passes {part} taps where the table gives {parts - 1}")
    if len(found) != len(actives) and not problems:
        problems.append(f"the string from F to H holds {len(found)} of the {len(actives)} segments")
    return found, problems


def check_resarray(cell, options, extraction, layout, top):
    """Check one resistor array cell and return its problems and figures."""
    try:
        width, length, segments, taps, dummies = resarray_options(options)
        row = pattern.resarray_row(segments, taps)
        symmetric = pattern.resarray_symmetric(segments, taps)
    except (GeometryError, pattern.PatternError) as problem:
        return [str(problem)], {}
    if not extraction.devices:
        return ["the extraction lists no devices"], {}
    step, problems = extraction.step, []
    model = RESISTOR_MODEL + width.replace(".", "p")

    # Sort the segments into dummies, with both ends on B, and the string's
    actives, spares = [], []
    for device in extraction.devices:
        place = f"({device.x:.3f}, {device.y:.3f})"
        if device.kind != "res" or device.model != model:
            problems.append(f"device on line {device.line} ({device.model}) at {place} is no {model} segment")
        elif device.terminals == ("B", "B"):
            spares.append(device)
        elif "B" in device.terminals:
            problems.append(f"the segment at {place} has one end on B and the other on {' '.join(net for net in device.terminals if net != 'B')}")
        else:
            actives.append(device)
    if len(actives) != segments:
        problems.append(f"{len(actives)} segments found in the string where the table gives {segments}")
    if len(spares) != 2 * dummies:
        problems.append(f"{len(spares)} dummies with both ends on B found where the table gives {2 * dummies}")

    # Check the width and length of every segment
    for device in actives + spares:
        if abs(device.w - float(width)) > step / 2 or abs(device.l - length) > step / 2:
            problems.append(f"the segment at ({device.x:.3f}, {device.y:.3f}) is {device.w:g} um wide and {device.l:g} um long, "
                            f"where the table gives {width} um and {length:g} um")
    members = actives + spares
    if len(members) < 2:
        return problems + ["too few segments to form a row"], {}

    # Require one straight row on one pitch, dummies at both ends
    axis = row_axis(members)
    along = (lambda device: device.y) if axis else (lambda device: device.x)
    across = (lambda device: device.x) if axis else (lambda device: device.y)
    members.sort(key=along)
    first, last = along(members[0]), along(members[-1])
    pitch = (last - first) / (len(members) - 1)
    centre = (first + last) / 2
    name = "y" if axis else "x"
    for index, device in enumerate(members):
        if abs(along(device) - (first + index * pitch)) > step / 2 or abs(across(device) - across(members[0])) > step / 2:
            problems.append(f"the segment at ({device.x:.3f}, {device.y:.3f}) lies off the row's pitch of {pitch:.3f} um")
    spare_ids = {id(device) for device in spares}
    for end, device in (("first", members[0]), ("last", members[-1])):
        if id(device) not in spare_ids:
            problems.append(f"the row's {end} segment along {name}, at ({device.x:.3f}, {device.y:.3f}), is no dummy with both ends on B")

    # Follow the string and read the row against the declared pattern
    parts, broken = follow_string(actives, len(taps) + 1)
    problems += broken
    figures = {"segments": len(actives), "dummies": len(spares)}
    if not broken:
        seen = " ".join("d" if id(device) in spare_ids else str(parts.get(id(device), "?")) for device in members)
        wanted = " ".join(["d"] * dummies + [str(part) for part in row] + ["d"] * dummies)
        if seen != wanted:
            problems.append(f"the row along {name} reads {seen} where the table's pattern gives {wanted} "
                            f"(part 0 from F to T1, d a dummy)")

        # Require each tap's lower part symmetric about the row's centre where the pattern says so
        # The taps between the two parts of a couple give their offset as a figure alone
        for number, mirrored in enumerate(symmetric, 1):
            lower = [along(device) for device in actives if parts.get(id(device), len(taps)) < number]
            if not lower:
                continue
            offset = abs(sum(lower) / len(lower) - centre) * 1000
            figure = "centroid_offset_nm" if mirrored else "coupled_offset_nm"
            figures[figure] = max(figures.get(figure, 0.0), offset)
            alone = [value for value in lower if not any(abs(2 * centre - value - other) <= step / 2 for other in lower)]
            if mirrored and (alone or offset > CENTROID_LIMIT_NM + 1e-9):
                problems.append(f"the segments below T{number} are not symmetric about the row's centre: their centroid is "
                                f"{offset:.1f} nm from it" + (f", and the one at {name} = {alone[0]:.3f} um has no mirror image"
                                                              if alone else ""))

    # Find the closed p-tap ring around every segment
    boxes = [(device.x, device.y, device.x, device.y) for device in actives + spares]
    ring = ring_around(layout, top, boxes, "psub", 1, "the segments")
    if ring:
        problems.append(ring)
    return problems, figures


def check_cell(cell, procedure, options, build):
    """Run every check of one cell; return its problems and figures."""
    if procedure not in CHECKS:
        return [f"no geometry check for the procedure {procedure}"], {}
    try:
        extraction = read_extraction(build / "ext" / cell / f"{cell}_flat.ext")
        layout, top = read_layout(build / "gds" / f"{cell}.gds", cell)
    except GeometryError as problem:
        return [str(problem)], {}
    problems = check_agreement(extraction, layout, top)
    if problems:
        return problems, {}
    return CHECKS[procedure](cell, options, extraction, layout, top)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Check matched groups in built layouts.")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every cell of the table)")
    parser.add_argument("--build", default=str(ROOT / "build"), help="build folder with gds/ and ext/")
    parser.add_argument("--table", default=str(table.TABLE), help="cell table")
    options = parser.parse_args(arguments)
    try:
        cells = table.read(options.table)
    except table.TableError as problem:
        print(f"geometry: FAIL: {problem}")
        return 1
    names = options.cells or list(cells)
    failed = 0
    for name in names:
        if name not in cells:
            print(f"geometry: {name}: FAIL: not in the cell table")
            failed += 1
            continue
        procedure, cell_options = cells[name]
        problems, figures = check_cell(name, procedure, cell_options, Path(options.build))
        if problems:
            failed += 1
            for problem in problems:
                print(f"geometry: {name}: FAIL: {problem}")
        else:
            shown = ", ".join(f"{key} {value:.1f}" if isinstance(value, float) else f"{key} {value}" for key, value in figures.items())
            print(f"geometry: {name}: pass ({shown})")
    print(f"geometry: {len(names) - failed} passed, {failed} failed")
    return 1 if failed else 0


CHECKS = {"pair": check_pair, "ring": check_ring_cell, "caparray": check_caparray, "switch": check_switch,
          "mos": check_mos, "mirror": check_mirror, "resarray": check_resarray, "pnparray": check_pnparray}


if __name__ == "__main__":
    sys.exit(main())

