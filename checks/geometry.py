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
    devices, ports = [], {}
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
        except (ValueError, IndexError) as problem:
            raise GeometryError(f"{path}:{number}: can't read the line ({problem}): {line.strip()}") from None
    if scale is None:
        raise GeometryError(f"{path}: no scale line")
    for device in devices:
        device.x *= scale
        device.y *= scale
        device.w *= scale
        device.l *= scale
    ports = {name: [tuple(value * scale for value in box) for box in boxes] for name, boxes in ports.items()}
    return Extraction(devices, ports, scale)


def read_device(line, number):
    """One transistor record: position, gate net and channel terminal nets."""
    fields = shlex.split(line)
    if fields[1] != "msubckt":
        raise ValueError(f"a {fields[1]} device, where only transistors are expected")
    left, bottom = int(fields[3]), int(fields[4])
    index = 7
    parameters = {}
    while "=" in fields[index]:
        name, value = fields[index].split("=", 1)
        parameters[name] = int(value)
        index += 1

    # Skip the substrate; terminals follow as net, length, attributes
    terminals = fields[index + 1:]
    if len(terminals) != 9:
        raise ValueError(f"expected a gate and two channel terminals, found {len(terminals) / 3:g}")
    gate, first, second = terminals[0], terminals[3], terminals[6]
    x = left + parameters["l"] / 2.0
    y = bottom + parameters["w"] / 2.0
    return Device(fields[2], x, y, parameters["w"], parameters["l"], gate, (first, second), number)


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
    gates = region(layout, top, POLY) & region(layout, top, DIFF)
    for device in extraction.devices:
        point = db.Point(round(device.x / layout.dbu), round(device.y / layout.dbu))
        if not gates.interacting(db.Region(db.Box(point, point).enlarged(1))).count():
            problems.append(f"device on line {device.line} of the extraction lies on no gate of the GDS at ({device.x:.3f}, {device.y:.3f})")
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


CHECKS = {"pair": check_pair, "ring": check_ring_cell}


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


if __name__ == "__main__":
    sys.exit(main())
