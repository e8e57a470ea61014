"""Geometry check tests."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from checks import geometry

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CASES = ROOT / "tests" / "cases" / "geometry"
SMALL = "pair_nfet_interdigitated_small"
LARGE = "pair_nfet_interdigitated_large"
PFET = "pair_pfet_centroid_medium"


def copy_cell(cell, folder):
    """Copy one built cell's GDS and flat extraction into a scratch build."""
    extraction = BUILD / "ext" / cell / f"{cell}_flat.ext"
    layout = BUILD / "gds" / f"{cell}.gds"
    assert extraction.is_file() and layout.is_file(), f"build {cell} first (make layouts)"
    (folder / "ext" / cell).mkdir(parents=True, exist_ok=True)
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    shutil.copy(extraction, folder / "ext" / cell)
    shutil.copy(layout, folder / "gds")
    return folder / "ext" / cell / f"{cell}_flat.ext", folder / "gds" / f"{cell}.gds"


def build_patched(folder, patch, cell):
    """Build one cell from a copy of the sources with a case patch applied."""
    for part in ("cells", "crispcells"):
        shutil.copytree(ROOT / part, folder / part)
    subprocess.run(["patch", "-s", "-p1", "-d", str(folder), "-i", str(CASES / patch)], check=True)
    magic_rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rc), str(folder / "cells" / "build.tcl"), cell],
        stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    assert f"build: {cell} done" in result.stdout, result.stdout[-2000:] + result.stderr[-2000:]
    return folder / "build"


def run(capsys, folder, cell, table=None):
    """Run the check on one cell and return its exit code and output."""
    arguments = ["--build", str(folder), cell]
    if table:
        arguments += ["--table", str(table)]
    code = geometry.main(arguments)
    return code, capsys.readouterr().out


def device_lines(text):
    """Yield (line number, device) for each device record."""
    for number, line in enumerate(text.splitlines()):
        if line.startswith("device "):
            yield number, geometry.read_device(line, number)


def edit_devices(path, change):
    """Rewrite device records; change(device, line) returns the new line or None to drop it."""
    lines = path.read_text().splitlines()
    kept = []
    devices = dict(device_lines(path.read_text()))
    for number, line in enumerate(lines):
        if number in devices:
            line = change(devices[number], line)
            if line is None:
                continue
        kept.append(line)
    path.write_text("\n".join(kept) + "\n")


def swap_nets(line):
    """Give a finger of A the nets of B, or the other way round."""
    table = {'"GA"': '"GB"', '"GB"': '"GA"', '"DA"': '"DB"', '"DB"': '"DA"'}
    return re.sub(r'"[GD][AB]"', lambda match: table[match.group(0)], line)


def shift(line, units):
    """Move a device record along x by whole extraction units."""
    fields = line.split(" ")
    fields[3] = str(int(fields[3]) + units)
    fields[5] = str(int(fields[5]) + units)
    return " ".join(fields)


def fingers(path, name):
    """Centre x of each finger of A or B, left to right."""
    groups, _ = geometry.classify_pair([device for _, device in device_lines(path.read_text())])
    return sorted(device.x for device in groups[name])


def edit_layout(path, change):
    layout = db.Layout()
    layout.read(str(path))
    change(layout, layout.top_cell())
    layout.write(str(path))


def test_every_library_cell_passes(capsys):
    code = geometry.main(["--build", str(BUILD)])
    output = capsys.readouterr().out
    assert code == 0, output
    assert "FAIL" not in output


def test_aabb_pair_fails_with_hand_offset(tmp_path, capsys):
    extraction, _ = copy_cell(SMALL, tmp_path)
    a_fingers, b_fingers = fingers(extraction, "A"), fingers(extraction, "B")

    # Make AABB dd BBAA into AAAA dd BBBB: the two left B and the two right A swap nets
    moved = set(b_fingers[:2] + a_fingers[2:])
    edit_devices(extraction, lambda device, line: swap_nets(line) if device.x in moved else line)
    code, output = run(capsys, tmp_path, SMALL)
    assert code == 1

    # Compare with the hand figure: six pitches of 0.79 um between the halves
    assert "centroids of A and B are 4740.0 nm apart" in output


def test_one_swapped_finger_fails(tmp_path, capsys):
    extraction, _ = copy_cell(LARGE, tmp_path)
    a_fingers, b_fingers = fingers(extraction, "A"), fingers(extraction, "B")
    moved = {a_fingers[0], b_fingers[0]}
    edit_devices(extraction, lambda device, line: swap_nets(line) if device.x in moved else line)
    code, output = run(capsys, tmp_path, LARGE)
    assert code == 1

    # Compare with the hand figure: one of eight fingers moves two pitches of 2.29 um each way
    assert "centroids of A and B are 1145.0 nm apart" in output


def reported_offset(output):
    match = re.search(r"centroid_offset_nm ([0-9.]+)|are ([0-9.]+) nm apart", output)
    assert match, output
    return float(match.group(1) or match.group(2))


@pytest.mark.parametrize("name", ["A", "B"])
@pytest.mark.parametrize("units, fails", [(9, True), (7, False)])
def test_centroid_offset_at_the_limit(tmp_path, capsys, name, units, fails):
    """Eight fingers moved by units of 5 nm in all: 9 gives 5.625 nm, 7 gives 4.375 nm."""
    extraction, _ = copy_cell(LARGE, tmp_path)
    group = fingers(extraction, name)
    moves = {x: units // len(group) + (index < units % len(group)) for index, x in enumerate(group)}
    edit_devices(extraction, lambda device, line: shift(line, moves[device.x]) if device.x in moves else line)
    code, output = run(capsys, tmp_path, LARGE)
    assert code == (1 if fails else 0), output
    assert reported_offset(output) == pytest.approx(units * 5 / 8, abs=0.06)


@pytest.mark.parametrize("end", ["left", "right"])
def test_missing_end_dummy_fails(tmp_path, capsys, end):
    extraction, _ = copy_cell(SMALL, tmp_path)
    devices = [device for _, device in device_lines(extraction.read_text())]
    target = min(device.x for device in devices) if end == "left" else max(device.x for device in devices)
    edit_devices(extraction, lambda device, line: None if device.x == target else line)
    code, output = run(capsys, tmp_path, SMALL)
    assert code == 1
    assert f"ends on the {end} in a matched finger" in output


def test_missing_ring_fails(tmp_path, capsys):
    _, layout = copy_cell(SMALL, tmp_path)
    edit_layout(layout, lambda layout, top: top.shapes(layout.find_layer(*geometry.TAP)).clear())
    code, output = run(capsys, tmp_path, SMALL)
    assert code == 1
    assert "no tap ring" in output


def test_ring_with_a_gap_fails(tmp_path, capsys):
    _, layout = copy_cell(PFET, tmp_path)

    # Cut a 1 um slot through the bottom side of the ring
    def cut(layout, top):
        index = layout.find_layer(*geometry.TAP)
        tap = db.Region(top.shapes(index))
        box = tap.bbox()
        slot = db.Box(box.center().x - 500, box.bottom - 100, box.center().x + 500, box.bottom + 2000)
        top.shapes(index).clear()
        top.shapes(index).insert(tap - db.Region(slot))

    edit_layout(layout, cut)
    code, output = run(capsys, tmp_path, PFET)
    assert code == 1
    assert "no closed n-tap in n-well ring" in output


def test_ring_of_the_wrong_kind_fails(tmp_path, capsys):
    _, layout = copy_cell(SMALL, tmp_path)
    edit_layout(layout, lambda layout, top: top.shapes(layout.find_layer(*geometry.PPLUS)).clear())
    code, output = run(capsys, tmp_path, SMALL)
    assert code == 1
    assert "no closed p-tap ring" in output


def test_missing_extraction_fails(tmp_path, capsys):
    extraction, _ = copy_cell(SMALL, tmp_path)
    extraction.unlink()
    code, output = run(capsys, tmp_path, SMALL)
    assert code == 1
    assert f"{SMALL}: FAIL: no extraction file" in output


def test_missing_layout_fails(tmp_path, capsys):
    _, layout = copy_cell(SMALL, tmp_path)
    layout.unlink()
    code, output = run(capsys, tmp_path, SMALL)
    assert code == 1
    assert f"{SMALL}: FAIL: no GDS file" in output


def test_garbled_layout_fails(tmp_path, capsys):
    _, layout = copy_cell(SMALL, tmp_path)
    layout.write_bytes(b"not a GDS stream\n" * 8)
    code, output = run(capsys, tmp_path, SMALL)
    assert code == 1
    assert "can't read the GDS" in output


def test_empty_device_list_fails(tmp_path, capsys):
    extraction, _ = copy_cell(SMALL, tmp_path)
    edit_devices(extraction, lambda device, line: None)
    code, output = run(capsys, tmp_path, SMALL)
    assert code == 1
    assert f"{SMALL}: FAIL: the extraction lists no devices" in output


def test_truncated_device_line_fails(tmp_path, capsys):
    extraction, _ = copy_cell(SMALL, tmp_path)
    edit_devices(extraction, lambda device, line: line.rsplit(" ", 3)[0])
    code, output = run(capsys, tmp_path, SMALL)
    assert code == 1
    assert "can't read the line" in output


def test_missing_scale_line_fails(tmp_path, capsys):
    extraction, _ = copy_cell(SMALL, tmp_path)
    extraction.write_text("\n".join(line for line in extraction.read_text().splitlines() if not line.startswith("scale ")))
    code, output = run(capsys, tmp_path, SMALL)
    assert code == 1
    assert "no scale line" in output


def test_extraction_of_another_cell_fails(tmp_path, capsys):
    extraction, _ = copy_cell(SMALL, tmp_path)
    shutil.copy(BUILD / "ext" / LARGE / f"{LARGE}_flat.ext", extraction)
    code, output = run(capsys, tmp_path, SMALL)
    assert code == 1
    assert "has no label in the GDS" in output or "lies on no gate of the GDS" in output


def test_cell_with_no_groups_fails(tmp_path, capsys):
    extraction, _ = copy_cell(SMALL, tmp_path)
    edit_devices(extraction, lambda device, line: line.replace('"GA"', '"X1"').replace('"GB"', '"X2"').replace('"S"', '"X3"'))
    code, output = run(capsys, tmp_path, SMALL)
    assert code == 1
    assert "no A fingers found" in output and "no B fingers found" in output


def test_cell_missing_from_table_fails(tmp_path, capsys):
    copy_cell(SMALL, tmp_path)
    code, output = run(capsys, tmp_path, SMALL, table=CASES / "other_table.tsv")
    assert code == 1
    assert f"{SMALL}: FAIL: not in the cell table" in output


def test_garbled_table_fails(tmp_path, capsys):
    copy_cell(SMALL, tmp_path)
    code, output = run(capsys, tmp_path, SMALL, table=CASES / "garbled_table.tsv")
    assert code == 1
    assert "expected cell, procedure and options" in output


def test_unknown_procedure_fails(tmp_path, capsys):
    copy_cell(SMALL, tmp_path)
    code, output = run(capsys, tmp_path, SMALL, table=CASES / "unknown_procedure_table.tsv")
    assert code == 1
    assert "no geometry check for the procedure" in output


def test_ring_open_at_one_corner_fails(tmp_path, capsys):
    """The sides of the ring touch at one point only."""
    build = build_patched(tmp_path, "ring_corner_open.patch", SMALL)
    code, output = run(capsys, build, SMALL)
    assert code == 1, output
    assert "no closed p-tap ring" in output


def cut_ring_corner(layout, top, overlap):
    """Erase the bottom right 0.5 um corner of the ring, less overlap dbu of height."""
    square = 500
    box = db.Region(top.shapes(layout.find_layer(*geometry.TAP))).bbox()
    corner = db.Region(db.Box(box.right - square, box.bottom, box.right, box.bottom + square - overlap))
    for layer in (geometry.TAP, geometry.PPLUS, (67, 20), (67, 44), (68, 20), (66, 44)):
        index = layout.find_layer(*layer)
        if index is None:
            continue
        shapes = db.Region(top.shapes(index))
        top.shapes(index).clear()
        top.shapes(index).insert(shapes - corner)


@pytest.mark.parametrize("overlap, fails", [(0, True), (1, False)])
def test_ring_corner_at_the_limit(tmp_path, capsys, overlap, fails):
    """A corner that touches at a point fails; one joined along 1 nm of edge passes."""
    _, layout = copy_cell(SMALL, tmp_path)
    edit_layout(layout, lambda layout, top: cut_ring_corner(layout, top, overlap))
    code, output = run(capsys, tmp_path, SMALL)
    assert code == (1 if fails else 0), output


def test_wider_finger_fails(tmp_path, capsys):
    """The third A finger of the large pair is 0.2 um wider at the same centre."""
    build = build_patched(tmp_path, "finger_wider.patch", LARGE)
    code, output = run(capsys, build, LARGE)
    assert code == 1, output
    assert re.search(r"finger A at x = -?[0-9.]+ um has w = 4\.2 um and l = 2 um, where the table gives w = 4 um and l = 2 um", output), output


def resize(line, width_units, length_units):
    """Give a device record another w and l, keeping its centre."""
    fields = line.split(" ")
    old_w = int(next(field for field in fields if field.startswith("w="))[2:])
    old_l = int(next(field for field in fields if field.startswith("l="))[2:])
    fields = [f"w={old_w + width_units}" if field.startswith("w=") else f"l={old_l + length_units}" if field.startswith("l=") else field for field in fields]
    fields[3] = str(int(fields[3]) - length_units // 2)
    fields[5] = str(int(fields[5]) - length_units // 2)
    fields[4] = str(int(fields[4]) - width_units // 2)
    fields[6] = str(int(fields[6]) - width_units // 2)
    return " ".join(fields)


def in_um(extraction, x):
    """Centre x of a device record in um, as the check reports it."""
    scale = next(float(line.split()[3]) * 1e-8 for line in extraction.read_text().splitlines() if line.startswith("scale "))
    return f"{x * scale:.3f}"


@pytest.mark.parametrize("width_units, length_units", [(-2, 0), (0, -2), (2, 0)])
def test_finger_just_off_size_fails(tmp_path, capsys, width_units, length_units):
    """One A finger 0.01 um narrower, shorter or wider than the table."""
    extraction, _ = copy_cell(LARGE, tmp_path)
    target = fingers(extraction, "A")[2]
    edit_devices(extraction, lambda device, line: resize(line, width_units, length_units) if device.x == target else line)
    code, output = run(capsys, tmp_path, LARGE)
    assert code == 1, output
    assert f"finger A at x = {in_um(extraction, target)} um" in output


def test_dummy_of_another_size_fails(tmp_path, capsys):
    extraction, _ = copy_cell(SMALL, tmp_path)
    target = min(device.x for _, device in device_lines(extraction.read_text()))
    edit_devices(extraction, lambda device, line: resize(line, -2, 0) if device.x == target else line)
    code, output = run(capsys, tmp_path, SMALL)
    assert code == 1, output
    assert f"dummy at x = {in_um(extraction, target)} um" in output


def test_undecodable_extraction_fails(tmp_path, capsys):
    extraction, _ = copy_cell(SMALL, tmp_path)
    extraction.write_bytes(extraction.read_bytes()[:400] + bytes(range(128, 256)) * 4)
    code, output = run(capsys, tmp_path, SMALL)
    assert code == 1
    assert f"{SMALL}: FAIL: {extraction}: not a text file" in output


def test_centroid_rows_in_the_same_order_fail(tmp_path, capsys):
    """ABBA over ABBA keeps the centroids together but is not the declared pattern."""
    cell = "pair_nfet_centroid_medium"
    extraction, _ = copy_cell(cell, tmp_path)
    lowest = min(device.y for _, device in device_lines(extraction.read_text()))
    edit_devices(extraction, lambda device, line: swap_nets(line) if device.y == lowest else line)
    code, output = run(capsys, tmp_path, cell)
    assert code == 1, output
    assert "centroids of A and B" not in output
    assert "where the table's pattern gives" in output


RING = "ring_corner_least"
WITHOUT_RING = "pair_corner_least"


def test_ring_cell_with_a_gap_fails(tmp_path, capsys):
    _, layout = copy_cell(RING, tmp_path)

    # Cut a slot through the left side of the ring
    def cut(layout, top):
        index = layout.find_layer(*geometry.TAP)
        tap = db.Region(top.shapes(index))
        box = tap.bbox()
        slot = db.Box(box.left - 100, box.center().y - 50, box.left + 1000, box.center().y + 50)
        top.shapes(index).clear()
        top.shapes(index).insert(tap - db.Region(slot))

    edit_layout(layout, cut)
    code, output = run(capsys, tmp_path, RING)
    assert code == 1, output
    assert "no closed p-tap ring surrounds the table's box" in output


def test_ring_cell_with_a_device_fails(tmp_path, capsys):
    extraction, _ = copy_cell(RING, tmp_path)
    copy_cell(SMALL, tmp_path)
    device = next(line for line in (tmp_path / "ext" / SMALL / f"{SMALL}_flat.ext").read_text().splitlines() if line.startswith("device "))
    extraction.write_text(extraction.read_text() + device + "\n")
    code, output = run(capsys, tmp_path, RING)
    assert code == 1, output
    assert "lists 1 devices where a ring has none" in output or "lies on no gate of the GDS" in output


def test_ring_cell_with_a_garbled_box_fails(tmp_path, capsys):
    copy_cell(RING, tmp_path)
    garbled = tmp_path / "table.tsv"
    garbled.write_text(f"{RING}\tring\t-kind psub -box {{0 0 abc 0.52}}\n")
    code, output = run(capsys, tmp_path, RING, table=garbled)
    assert code == 1, output
    assert "no box of four numbers" in output


def test_pair_without_ring_and_without_body_tap_fails(tmp_path, capsys):
    _, layout = copy_cell(WITHOUT_RING, tmp_path)
    edit_layout(layout, lambda layout, top: top.shapes(layout.find_layer(*geometry.TAP)).clear())
    code, output = run(capsys, tmp_path, WITHOUT_RING)
    assert code == 1, output
    assert "no body tap of the right kind" in output


ARRAY = "caparray_binary_small"
FLOATING = "caparray_corner_odd"


def set_plates(line, top=None, bottom=None):
    """Put a MiM record's top or bottom plate on another net."""
    match = re.search(r'"None" "([^"]*)" (\S+ \S+) "([^"]*)"', line)
    assert match, line
    new = f'"None" "{top or match.group(1)}" {match.group(2)} "{bottom or match.group(3)}"'
    return line[:match.start()] + new + line[match.end():]


def units(path, net=None):
    """Units of an array on a top plate net, or all of them, row by row from the bottom, left to right."""
    found = [device for _, device in device_lines(path.read_text()) if net is None or device.terminals[0] == net]
    return sorted(found, key=lambda device: (device.y, device.x))


def active_row(path):
    """The units of the active row, left to right."""
    row_y = units(path, "T0")[0].y
    return sorted((device for device in units(path) if device.y == row_y), key=lambda device: device.x)


def place(path, device):
    """A unit's centre in um, as the check reports it."""
    return f"({in_um(path, device.x)}, {in_um(path, device.y)})"


def edit_units(path, changes):
    """Rewrite the records of some units; changes maps (x, y) to a function of the line."""
    edit_devices(path, lambda device, line: changes[device.x, device.y](line) if (device.x, device.y) in changes else line)


def test_array_unit_on_no_port_fails(tmp_path, capsys):
    extraction, _ = copy_cell(ARRAY, tmp_path)
    target = units(extraction, "T3")[0]
    edit_units(extraction, {(target.x, target.y): lambda line: set_plates(line, top="T9")})
    code, output = run(capsys, tmp_path, ARRAY)
    assert code == 1, output
    assert "has its top plate on T9, neither a bit's port T0 to T5 nor G" in output


def test_array_unit_of_another_size_fails(tmp_path, capsys):
    extraction, _ = copy_cell(ARRAY, tmp_path)
    target = units(extraction, "T0")[0]
    edit_units(extraction, {(target.x, target.y): lambda line: resize(line, -2, 0)})
    code, output = run(capsys, tmp_path, ARRAY)
    assert code == 1, output
    assert "is 2 by 1.99 um, where the table gives 2 um" in output


def test_array_unit_on_another_bit_fails(tmp_path, capsys):
    """The leftmost unit of bit 5 is wired to T4."""
    extraction, _ = copy_cell(ARRAY, tmp_path)
    target = active_row(extraction)[1]
    assert target.terminals[0] == "T5"
    edit_units(extraction, {(target.x, target.y): lambda line: set_plates(line, top="T4")})
    code, output = run(capsys, tmp_path, ARRAY)
    assert code == 1, output
    assert "bit 5 (T5) has 31 units where the weights give 32" in output
    assert "bit 4 (T4) has 17 units where the weights give 16" in output


def test_array_swapped_units_fail_with_hand_offset(tmp_path, capsys):
    """The first units of bits 5 and 4 change places, one pitch of 5.06 um."""
    extraction, _ = copy_cell(ARRAY, tmp_path)
    row = active_row(extraction)
    assert [device.terminals[0] for device in row[1:3]] == ["T5", "T4"]
    edit_units(extraction, {(row[1].x, row[1].y): lambda line: set_plates(line, top="T4"),
                            (row[2].x, row[2].y): lambda line: set_plates(line, top="T5")})
    code, output = run(capsys, tmp_path, ARRAY)
    assert code == 1, output

    # Compare with the hand figures: 5.06 um over 32 units and over 16
    assert "the centroid of bit 5 is 158.1 nm from the array centre" in output
    assert re.search(r"the centroid of bit 4 is 316\.[23] nm from the array centre", output), output


@pytest.mark.parametrize("units_moved, fails", [(1, False), (2, True)])
def test_array_centroid_at_the_limit(tmp_path, capsys, units_moved, fails):
    """The single unit of bit 0 moves by 5 nm steps: 5 nm passes and 10 nm fails."""
    extraction, _ = copy_cell(ARRAY, tmp_path)
    target = units(extraction, "T0")[0]
    edit_units(extraction, {(target.x, target.y): lambda line: shift(line, units_moved)})
    code, output = run(capsys, tmp_path, ARRAY)
    assert code == (1 if fails else 0), output
    if fails:
        assert "the centroid of bit 0 is 10.0 nm from the array centre, more than 5 nm" in output
    else:
        assert "centroid_offset_nm 5.0" in output


def test_array_row_off_its_pattern_fails(tmp_path, capsys):
    """Bits 4 and 3 trade their inner pairs: counts and centroids stay, the row does not."""
    extraction, _ = copy_cell(ARRAY, tmp_path)
    row = active_row(extraction)
    centre = len(row) // 2
    pairs = {"T4": (row[centre - 2], row[centre + 2]), "T3": (row[centre - 4], row[centre + 4])}
    assert all(device.terminals[0] == net for net, devices in pairs.items() for device in devices)
    changes = {(device.x, device.y): lambda line: set_plates(line, top="T3") for device in pairs["T4"]}
    changes |= {(device.x, device.y): lambda line: set_plates(line, top="T4") for device in pairs["T3"]}
    edit_units(extraction, changes)
    code, output = run(capsys, tmp_path, ARRAY)
    assert code == 1, output
    assert "where the table's pattern gives" in output
    assert "centroid" not in output.split("FAIL", 1)[1] and "units where the weights give" not in output


@pytest.mark.parametrize("corner", ["top left", "bottom right"])
def test_array_missing_dummy_fails(tmp_path, capsys, corner):
    extraction, _ = copy_cell(ARRAY, tmp_path)
    every = units(extraction)
    if corner == "top left":
        target = min((device for device in every if device.y == every[-1].y), key=lambda device: device.x)
    else:
        target = max((device for device in every if device.y == every[0].y), key=lambda device: device.x)
    edit_devices(extraction, lambda device, line: None if (device.x, device.y) == (target.x, target.y) else line)
    code, output = run(capsys, tmp_path, ARRAY)
    assert code == 1, output
    where = "column 1 of 65 and row 1 of 3" if corner == "top left" else "column 65 of 65 and row 3 of 3"
    assert f"the dummy ring holds no dummy at {place(extraction, target)}, {where} from the top" in output


@pytest.mark.parametrize("cell", [ARRAY, FLOATING])
def test_array_dummy_top_plate_off_ground_fails(tmp_path, capsys, cell):
    extraction, _ = copy_cell(cell, tmp_path)
    target = units(extraction, "G")[0]
    edit_units(extraction, {(target.x, target.y): lambda line: set_plates(line, top="net7")})
    code, output = run(capsys, tmp_path, cell)
    assert code == 1, output
    assert f"the unit at {place(extraction, target)} has its top plate on net7" in output
    assert "the dummy ring holds no dummy at" in output


@pytest.mark.parametrize("cell, net", [(ARRAY, "net7"), (FLOATING, "BOT")])
def test_array_dummy_bottom_plate_off_ground_fails(tmp_path, capsys, cell, net):
    extraction, _ = copy_cell(cell, tmp_path)
    target = units(extraction, "G")[-1]
    edit_units(extraction, {(target.x, target.y): lambda line: set_plates(line, bottom=net)})
    code, output = run(capsys, tmp_path, cell)
    assert code == 1, output
    assert f"the dummy at {place(extraction, target)} has its bottom plate on {net}, not G" in output


@pytest.mark.parametrize("cell, net, wanted", [(ARRAY, "net7", "G"), (FLOATING, "G", "BOT")])
def test_array_unit_bottom_plate_off_its_net_fails(tmp_path, capsys, cell, net, wanted):
    extraction, _ = copy_cell(cell, tmp_path)
    target = units(extraction, "T1")[0]
    edit_units(extraction, {(target.x, target.y): lambda line: set_plates(line, bottom=net)})
    code, output = run(capsys, tmp_path, cell)
    assert code == 1, output
    assert f"the unit of bit 1 at {place(extraction, target)} has its bottom plate on {net}, not {wanted}" in output


def test_array_ring_with_a_gap_fails(tmp_path, capsys):
    _, layout = copy_cell(FLOATING, tmp_path)

    # Cut a slot through the right side of the ring
    def cut(layout, top):
        index = layout.find_layer(*geometry.TAP)
        tap = db.Region(top.shapes(index))
        box = tap.bbox()
        slot = db.Box(box.right - 2000, box.center().y - 250, box.right + 100, box.center().y + 250)
        top.shapes(index).clear()
        top.shapes(index).insert(tap - db.Region(slot))

    edit_layout(layout, cut)
    code, output = run(capsys, tmp_path, FLOATING)
    assert code == 1, output
    assert "no closed p-tap ring surrounds the array" in output


def test_array_without_tap_fails(tmp_path, capsys):
    _, layout = copy_cell(ARRAY, tmp_path)
    edit_layout(layout, lambda layout, top: top.shapes(layout.find_layer(*geometry.TAP)).clear())
    code, output = run(capsys, tmp_path, ARRAY)
    assert code == 1, output
    assert "no tap ring" in output


def test_array_missing_extraction_fails(tmp_path, capsys):
    extraction, _ = copy_cell(ARRAY, tmp_path)
    extraction.unlink()
    code, output = run(capsys, tmp_path, ARRAY)
    assert code == 1
    assert f"{ARRAY}: FAIL: no extraction file" in output


def test_array_missing_layout_fails(tmp_path, capsys):
    _, layout = copy_cell(ARRAY, tmp_path)
    layout.unlink()
    code, output = run(capsys, tmp_path, ARRAY)
    assert code == 1
    assert f"{ARRAY}: FAIL: no GDS file" in output


def test_array_truncated_capacitor_line_fails(tmp_path, capsys):
    extraction, _ = copy_cell(ARRAY, tmp_path)
    edit_devices(extraction, lambda device, line: line.rsplit(" ", 3)[0])
    code, output = run(capsys, tmp_path, ARRAY)
    assert code == 1
    assert "can't read the line" in output and "expected 2 terminals" in output


def test_array_with_no_devices_fails(tmp_path, capsys):
    extraction, _ = copy_cell(ARRAY, tmp_path)
    edit_devices(extraction, lambda device, line: None)
    code, output = run(capsys, tmp_path, ARRAY)
    assert code == 1
    assert f"{ARRAY}: FAIL: the extraction lists no devices" in output


def test_array_capacitor_off_the_layout_fails(tmp_path, capsys):
    """A unit's record moved 1 um to the right lies in the gap between capacitors."""
    extraction, _ = copy_cell(ARRAY, tmp_path)
    target = units(extraction, "T0")[0]
    edit_units(extraction, {(target.x, target.y): lambda line: shift(line, 200 + round(target.l / 0.005 / 2))})
    code, output = run(capsys, tmp_path, ARRAY)
    assert code == 1, output
    assert "lies on no MiM capacitor (capm) of the GDS" in output


@pytest.mark.parametrize("options, message", [
    ("-unit 2 -weights {32 16 abc}", "no unit, weights and dummy rings that can be read"),
    ("-unit abc -weights {32 16 8 4 2 1}", "no unit, weights and dummy rings that can be read"),
    ("-unit 2", "no unit, weights and dummy rings that can be read"),
    ("-unit 2 -weights {32 16 8 4 2 1} -dummy_ring 0", "no unit, weights and dummy rings that can be read"),
    ("-unit 2 -weights {32 16 8 4 3 1}", "can't be placed symmetrically"),
])
def test_array_with_garbled_table_options_fails(tmp_path, capsys, options, message):
    copy_cell(ARRAY, tmp_path)
    garbled = tmp_path / "table.tsv"
    garbled.write_text(f"{ARRAY}\tcaparray\t{options}\n")
    code, output = run(capsys, tmp_path, ARRAY, table=garbled)
    assert code == 1, output
    assert message in output


def test_array_with_no_bits_fails(tmp_path, capsys):
    extraction, _ = copy_cell(ARRAY, tmp_path)
    edit_devices(extraction, lambda device, line: re.sub(r'"T(\d)"', r'"X\1"', line))
    code, output = run(capsys, tmp_path, ARRAY)
    assert code == 1, output
    assert "no active units found" in output


# Single devices and mirrors

MOS = "mos_nfet_medium"
MOS_OPEN = "mos_corner_least"
MIRROR = "mirror_nfet_small"
MIRROR_OPEN = "mirror_corner_least"


def devices_of(path):
    return [device for _, device in device_lines(path.read_text())]


def set_nets(line, table):
    """Put a device record's gate and channel on other nets, as {old: new}."""
    return re.sub(r'"([^"]*)"', lambda match: f'"{table.get(match.group(1), match.group(1))}"', line)


def edit_at(path, targets, change):
    """Rewrite the records of the devices centred at the given (x, y)."""
    places = {(device.x, device.y) for device in targets}
    edit_devices(path, lambda device, line: change(line) if (device.x, device.y) in places else line)


def mos_fingers(path):
    return sorted((device for device in devices_of(path) if device.gate == "G"), key=lambda device: device.x)


def place_of(path, device):
    return f"({in_um(path, device.x)}, {in_um(path, device.y)})"


def clear_tap(side):
    """Remove the tap above or below the cell's centre."""
    def change(layout, top):
        index = layout.find_layer(*geometry.TAP)
        kept = [shape.polygon for shape in top.shapes(index).each()
                if not ((shape.bbox().bottom > 0) if side == "above" else (shape.bbox().top < 0))]
        top.shapes(index).clear()
        for polygon in kept:
            top.shapes(index).insert(polygon)
    return change


def test_mos_finger_turned_into_a_dummy_fails(tmp_path, capsys):
    extraction, _ = copy_cell(MOS, tmp_path)
    target = mos_fingers(extraction)[1]
    edit_at(extraction, [target], lambda line: set_nets(line, {"G": "S", "D": "S"}))
    code, output = run(capsys, tmp_path, MOS)
    assert code == 1, output
    assert "3 fingers found where the table gives 4" in output
    assert "row 1 from the top reads dMdMMd where the table's pattern gives dMMMMd" in output


@pytest.mark.parametrize("end", ["left", "right"])
def test_mos_missing_end_dummy_fails(tmp_path, capsys, end):
    extraction, _ = copy_cell(MOS, tmp_path)
    every = devices_of(extraction)
    target = min(every, key=lambda device: device.x) if end == "left" else max(every, key=lambda device: device.x)
    edit_devices(extraction, lambda device, line: None if device.x == target.x else line)
    code, output = run(capsys, tmp_path, MOS)
    assert code == 1, output
    assert f"ends on the {end} in a matched finger, not a tied-off dummy" in output


def test_mos_missing_ring_fails(tmp_path, capsys):
    _, layout = copy_cell(MOS, tmp_path)
    edit_layout(layout, lambda layout, top: top.shapes(layout.find_layer(*geometry.TAP)).clear())
    code, output = run(capsys, tmp_path, MOS)
    assert code == 1, output
    assert "no tap ring" in output


def test_mos_finger_of_another_size_fails(tmp_path, capsys):
    extraction, _ = copy_cell(MOS, tmp_path)
    target = mos_fingers(extraction)[2]
    edit_at(extraction, [target], lambda line: resize(line, -2, 0))
    code, output = run(capsys, tmp_path, MOS)
    assert code == 1, output
    assert f"finger at {place_of(extraction, target)} has w = 1.99 um and l = 1 um, where the table gives w = 2 um and l = 1 um" in output


@pytest.mark.parametrize("side", ["above", "below"])
def test_mos_without_ring_missing_tap_band_fails(tmp_path, capsys, side):
    _, layout = copy_cell(MOS_OPEN, tmp_path)
    edit_layout(layout, clear_tap(side))
    code, output = run(capsys, tmp_path, MOS_OPEN)
    assert code == 1, output
    assert f"no p-tap band {side} the rows" in output


@pytest.mark.parametrize("options, message", [
    ("-device nfet_01v8 -w abc -l 1 -fingers 4", "the table gives no -w, -l, -fingers, -dummies that can be read"),
    ("-device nfet_01v8 -w 2 -l 1", "the table gives no -w, -l, -fingers, -dummies that can be read"),
    ("-device nfet_01v8 -w 2 -l 1 -fingers 3", "needs an even finger count"),
    ("-device nfet_01v8 -w 2 -l 1 -fingers 4 -dummies 0", "a value below 1"),
])
def test_mos_with_garbled_table_options_fails(tmp_path, capsys, options, message):
    copy_cell(MOS, tmp_path)
    garbled = tmp_path / "table.tsv"
    garbled.write_text(f"{MOS}\tmos\t{options}\n")
    code, output = run(capsys, tmp_path, MOS, table=garbled)
    assert code == 1, output
    assert message in output


def test_mos_table_of_another_length_fails(tmp_path, capsys):
    """The table says 2 um where the cell has 1 um: every finger and dummy is named."""
    copy_cell(MOS, tmp_path)
    other = tmp_path / "table.tsv"
    other.write_text(f"{MOS}\tmos\t-device nfet_01v8 -w 2 -l 2 -fingers 4\n")
    code, output = run(capsys, tmp_path, MOS, table=other)
    assert code == 1, output
    assert output.count("where the table gives w = 2 um and l = 2 um") == 6


def test_mos_missing_extraction_fails(tmp_path, capsys):
    extraction, _ = copy_cell(MOS, tmp_path)
    extraction.unlink()
    code, output = run(capsys, tmp_path, MOS)
    assert code == 1
    assert f"{MOS}: FAIL: no extraction file" in output


def test_mos_garbled_extraction_fails(tmp_path, capsys):
    extraction, _ = copy_cell(MOS, tmp_path)
    edit_devices(extraction, lambda device, line: line.rsplit(" ", 3)[0])
    code, output = run(capsys, tmp_path, MOS)
    assert code == 1
    assert "can't read the line" in output


def test_mos_with_no_devices_fails(tmp_path, capsys):
    extraction, _ = copy_cell(MOS, tmp_path)
    edit_devices(extraction, lambda device, line: None)
    code, output = run(capsys, tmp_path, MOS)
    assert code == 1
    assert f"{MOS}: FAIL: the extraction lists no devices" in output


def mirror_fingers(path, gate, net):
    """Fingers of one row and unit, by gate and channel net, left to right."""
    return sorted((device for device in devices_of(path) if device.gate == gate and net in device.terminals),
                  key=lambda device: device.x)


def test_mirror_library_cells_pass(capsys):
    names = [cell for cell, (procedure, _) in geometry.table.read().items() if procedure in ("mos", "mirror")]
    assert len(names) == 18
    code = geometry.main(["--build", str(BUILD), *names])
    output = capsys.readouterr().out
    assert code == 0, output
    assert output.count("centroid_offset_nm 0.0") == 8


def test_mirror_moved_unit_fails_with_hand_offset(tmp_path, capsys):
    """Output unit Y4, the rightmost of the mirror row, moves 0.2 um right: its two fingers move the centroid of Y1 and Y4 by 100 nm."""
    extraction, _ = copy_cell(MIRROR, tmp_path)
    unit = mirror_fingers(extraction, "IN", "Y4")
    assert len(unit) == 2
    edit_at(extraction, unit, lambda line: shift(line, 40))
    code, output = run(capsys, tmp_path, MIRROR)
    assert code == 1, output
    assert "the centroid of output units Y1 and Y4 in the mirror row is 100.0 nm from the input unit's, more than 5 nm" in output
    assert "Y2 and Y3" not in output
    assert "cascode row is" not in output


@pytest.mark.parametrize("row, gate", [("mirror", "IN"), ("cascode", "VC")])
@pytest.mark.parametrize("units, fails", [(4, False), (5, True)])
def test_mirror_centroid_at_the_limit(tmp_path, capsys, row, gate, units, fails):
    """One finger of the four of Y1 and Y4 moves by 5 nm steps: 4 give 5 nm and pass, 5 give 6.25 nm and fail."""
    extraction, _ = copy_cell(MIRROR, tmp_path)
    target = mirror_fingers(extraction, gate, "Y1")[0]
    edit_at(extraction, [target], lambda line: shift(line, units))
    code, output = run(capsys, tmp_path, MIRROR)
    assert code == (1 if fails else 0), output
    if fails:
        assert re.search(rf"the centroid of output units Y1 and Y4 in the {row} row is 6\.[23] nm from the input unit's", output)
    else:
        assert "centroid_offset_nm 5.0" in output


@pytest.mark.parametrize("first, second", [(("IN", "Y1"), ("IN", "Y2")), (("IN", "Y2"), ("IN", "Y1")),
                                           (("IN", "Y1"), ("VC", "Y2")), (("VC", "Y2"), ("IN", "Y1"))])
def test_mirror_worst_centroid_is_reported(tmp_path, capsys, first, second):
    """One finger of the first unit moves 4 steps and one of the second 2: the figure is the larger, 5 nm, either way round."""
    extraction, _ = copy_cell(MIRROR, tmp_path)
    for (gate, node), units in ((first, 4), (second, 2)):
        target = mirror_fingers(extraction, gate, node)[0]
        edit_at(extraction, [target], lambda line, units=units: shift(line, units))
    code, output = run(capsys, tmp_path, MIRROR)
    assert code == 0, output
    assert "centroid_offset_nm 5.0" in output


def test_mirror_unit_of_an_odd_ratio_is_checked_alone(tmp_path, capsys):
    """In 1:3, the right half of Y2 moves 20 nm right: Y2's centroid moves 10 nm, and no other unit's."""
    cell = "mirror_corner_wide"
    extraction, _ = copy_cell(cell, tmp_path)
    half = [device for device in mirror_fingers(extraction, "IN", "Y2") if device.x > 0]
    assert len(half) == 8
    edit_at(extraction, half, lambda line: shift(line, 4))
    code, output = run(capsys, tmp_path, cell)
    assert code == 1, output
    assert "the centroid of output unit Y2 in the mirror row is 10.0 nm from the input unit's, more than 5 nm" in output
    assert "unit Y1 " not in output and "unit Y3 " not in output


def test_mirror_input_and_output_swapped_fail(tmp_path, capsys):
    """The input unit of the mirror row trades nodes with output unit Y3 on its right."""
    extraction, _ = copy_cell(MIRROR, tmp_path)
    inputs = mirror_fingers(extraction, "IN", "X")
    outputs = mirror_fingers(extraction, "IN", "Y3")
    edit_at(extraction, inputs, lambda line: set_nets(line, {"X": "Y3"}))
    edit_at(extraction, outputs, lambda line: set_nets(line, {"Y3": "X"}))
    code, output = run(capsys, tmp_path, MIRROR)
    assert code == 1, output
    assert "row 2 from the top reads dOOddOOddOOddIIddOOd where the table's pattern gives dOOddOOddIIddOOddOOd" in output
    assert "the centroid of output units Y2 and Y3 in the mirror row is" in output


def test_mirror_islands_of_two_outputs_swapped_fail(tmp_path, capsys):
    """Y1 and Y2 trade nodes in the mirror row: the counts and the row's reading stay, the islands' nodes don't."""
    extraction, _ = copy_cell(MIRROR, tmp_path)
    first, second = mirror_fingers(extraction, "IN", "Y1"), mirror_fingers(extraction, "IN", "Y2")
    edit_at(extraction, first, lambda line: set_nets(line, {"Y1": "Y2"}))
    edit_at(extraction, second, lambda line: set_nets(line, {"Y2": "Y1"}))
    code, output = run(capsys, tmp_path, MIRROR)
    assert code == 1, output
    assert "island 1 from the left of the mirror row holds fingers of Y2 where the pattern gives Y1" in output
    assert "island 2 from the left of the mirror row holds fingers of Y1 where the pattern gives Y2" in output
    assert "cascode row holds" not in output
    assert "found where the table gives" not in output


def test_mirror_finger_on_another_unit_fails(tmp_path, capsys):
    """One mirror finger of Y1 has its drain on Y2."""
    extraction, _ = copy_cell(MIRROR, tmp_path)
    target = mirror_fingers(extraction, "IN", "Y1")[0]
    edit_at(extraction, [target], lambda line: set_nets(line, {"Y1": "Y2"}))
    code, output = run(capsys, tmp_path, MIRROR)
    assert code == 1, output
    assert "1 mirror fingers of output unit Y1 (gate IN, channel S and Y1) found where the table gives 2" in output
    assert "3 mirror fingers of output unit Y2 (gate IN, channel S and Y2) found where the table gives 2" in output
    assert "island 1 from the left of the mirror row holds fingers of Y1 and Y2 where the pattern gives Y1" in output


@pytest.mark.parametrize("end", ["left", "right"])
def test_mirror_missing_end_dummy_fails(tmp_path, capsys, end):
    """The end dummy of the cascode row is dropped."""
    extraction, _ = copy_cell(MIRROR, tmp_path)
    top_row = [device for device in devices_of(extraction) if device.y > 0]
    target = min(top_row, key=lambda device: device.x) if end == "left" else max(top_row, key=lambda device: device.x)
    edit_at(extraction, [target], lambda line: None)
    code, output = run(capsys, tmp_path, MIRROR)
    assert code == 1, output
    assert f"ends on the {end} in a matched finger, not a tied-off dummy" in output


def test_mirror_missing_ring_fails(tmp_path, capsys):
    _, layout = copy_cell(MIRROR, tmp_path)
    edit_layout(layout, lambda layout, top: top.shapes(layout.find_layer(*geometry.TAP)).clear())
    code, output = run(capsys, tmp_path, MIRROR)
    assert code == 1, output
    assert "no tap ring" in output


def test_mirror_ring_with_a_gap_fails(tmp_path, capsys):
    _, layout = copy_cell(MIRROR, tmp_path)

    # Cut a slot through the top side of the ring
    def cut(layout, top):
        index = layout.find_layer(*geometry.TAP)
        tap = db.Region(top.shapes(index))
        box = tap.bbox()
        slot = db.Box(box.center().x - 300, box.top - 1000, box.center().x + 300, box.top + 100)
        top.shapes(index).clear()
        top.shapes(index).insert(tap - db.Region(slot))

    edit_layout(layout, cut)
    code, output = run(capsys, tmp_path, MIRROR)
    assert code == 1, output
    assert "no closed p-tap ring surrounds the matched devices" in output


@pytest.mark.parametrize("side", ["above", "below"])
def test_mirror_without_ring_missing_tap_band_fails(tmp_path, capsys, side):
    _, layout = copy_cell(MIRROR_OPEN, tmp_path)
    edit_layout(layout, clear_tap(side))
    code, output = run(capsys, tmp_path, MIRROR_OPEN)
    assert code == 1, output
    assert f"no p-tap band {side} the rows" in output


def test_mirror_cascode_of_another_length_fails(tmp_path, capsys):
    extraction, _ = copy_cell(MIRROR, tmp_path)
    target = mirror_fingers(extraction, "VC", "X")[0]
    edit_at(extraction, [target], lambda line: resize(line, 0, 2))
    code, output = run(capsys, tmp_path, MIRROR)
    assert code == 1, output
    assert f"cascode finger at {place_of(extraction, target)} has w = 2 um and l = 0.51 um, where the table gives w = 2 um and l = 0.5 um" in output


@pytest.mark.parametrize("options, part, count", [
    ("-device nfet_01v8 -w 2 -l 1 -ratio 4 -cascode_l 1 -fingers 2", "cascode finger", 10),
    ("-device nfet_01v8 -w 2 -l 0.5 -ratio 4 -cascode_l 0.5 -fingers 2", "mirror finger", 10),
    ("-device nfet_01v8 -w 3 -l 1 -ratio 4 -cascode_l 0.5 -fingers 2", "(?:mirror|cascode) finger", 20),
])
def test_mirror_table_of_other_sizes_fails(tmp_path, capsys, options, part, count):
    """Every finger of the row whose size the table changes is named."""
    copy_cell(MIRROR, tmp_path)
    other = tmp_path / "table.tsv"
    other.write_text(f"{MIRROR}\tmirror\t{options}\n")
    code, output = run(capsys, tmp_path, MIRROR, table=other)
    assert code == 1, output
    assert len(re.findall(rf"FAIL: {part} at", output)) == count, output


def test_mirror_cascode_finger_in_the_mirror_row_fails(tmp_path, capsys):
    extraction, _ = copy_cell(MIRROR, tmp_path)
    target = mirror_fingers(extraction, "IN", "Y1")[0]
    edit_at(extraction, [target], lambda line: set_nets(line, {"IN": "VC", "S": "OUT"}))
    code, output = run(capsys, tmp_path, MIRROR)
    assert code == 1, output
    assert f"a cascode finger at {place_of(extraction, target)} lies in the mirror row" in output
    assert "3 cascode fingers of output unit Y1 (gate VC, channel OUT and Y1) found where the table gives 2" in output


def test_mirror_without_its_x_label_fails(tmp_path, capsys):
    """X, the input unit's node between cascode and mirror, loses its name."""
    extraction, _ = copy_cell(MIRROR, tmp_path)
    edit_devices(extraction, lambda device, line: set_nets(line, {"X": "a_0_12#"}))
    code, output = run(capsys, tmp_path, MIRROR)
    assert code == 1, output
    assert "no mirror fingers of the input unit X (gate IN, channel S and X) found" in output
    assert "belongs to no part of the cell" in output


@pytest.mark.parametrize("options, message", [
    ("-device nfet_01v8 -w 2 -l 1 -ratio abc -cascode_l 0.5 -fingers 2", "the table gives no -w, -l, -cascode_l, -ratio, -fingers, -dummies that can be read"),
    ("-device nfet_01v8 -w 2 -l 1 -ratio 4 -fingers 2", "the table gives no -w, -l, -cascode_l, -ratio, -fingers, -dummies that can be read"),
    ("-device nfet_01v8 -w 2 -l 1 -ratio 3 -cascode_l 0.5 -fingers 2", "needs fingers in multiples of 4"),
    ("-device nfet_01v8 -w 2 -l 1 -ratio 0 -cascode_l 0.5 -fingers 2", "a value below 1"),
])
def test_mirror_with_garbled_table_options_fails(tmp_path, capsys, options, message):
    copy_cell(MIRROR, tmp_path)
    garbled = tmp_path / "table.tsv"
    garbled.write_text(f"{MIRROR}\tmirror\t{options}\n")
    code, output = run(capsys, tmp_path, MIRROR, table=garbled)
    assert code == 1, output
    assert message in output


def test_mirror_missing_layout_fails(tmp_path, capsys):
    _, layout = copy_cell(MIRROR, tmp_path)
    layout.unlink()
    code, output = run(capsys, tmp_path, MIRROR)
    assert code == 1
    assert f"{MIRROR}: FAIL: no GDS file" in output


def test_mirror_garbled_layout_fails(tmp_path, capsys):
    _, layout = copy_cell(MIRROR, tmp_path)
    layout.write_bytes(b"\x00\x06\x00\x02" + b"garbled" * 40)
    code, output = run(capsys, tmp_path, MIRROR)
    assert code == 1
    assert "can't read the GDS" in output


def test_mirror_undecodable_extraction_fails(tmp_path, capsys):
    extraction, _ = copy_cell(MIRROR, tmp_path)
    extraction.write_bytes(extraction.read_bytes()[:300] + bytes(range(128, 256)) * 4)
    code, output = run(capsys, tmp_path, MIRROR)
    assert code == 1
    assert f"{MIRROR}: FAIL: {extraction}: not a text file" in output


def test_mirror_with_no_devices_fails(tmp_path, capsys):
    extraction, _ = copy_cell(MIRROR, tmp_path)
    edit_devices(extraction, lambda device, line: None)
    code, output = run(capsys, tmp_path, MIRROR)
    assert code == 1
    assert f"{MIRROR}: FAIL: the extraction lists no devices" in output


def test_row_patterns_are_those_of_the_layout():
    """The Python twins give the rows that the Tcl tests hold for crispcells::mos_row and mirror_row."""
    from cells import pattern
    assert pattern.mos_row(4, 1) == "dMMMMd"
    assert pattern.island_strips(pattern.mos_row(4, 1), pattern.MOS_NETS, "S") == ["S", "S", "D", "S", "D", "S", "S"]
    assert pattern.mirror_row(4, 2, 1) == "dOOddOOddIIddOOddOOd"
    assert pattern.mirror_row(2, 4, 2) == "ddOOOOddddIIIIddddOOOOdd"
    assert pattern.mirror_row(1, 4, 1) == "dOOddIIddIIddOOd"
    assert pattern.mirror_row(3, 4, 1) == "dOOddOOddOOddIIddIIddOOddOOddOOd"
    assert "".join(pattern.mirror_nodes(4, 2, 1)) == "dY1Y1ddY2Y2ddXXddY3Y3ddY4Y4d"
    assert " ".join(pattern.mirror_nodes(3, 4, 1)) == \
        "d Y1 Y1 d d Y2 Y2 d d Y3 Y3 d d X X d d X X d d Y3 Y3 d d Y2 Y2 d d Y1 Y1 d"
    nodes = pattern.mirror_nodes(2, 2, 1)
    mirror_nets, cascode_nets = pattern.mirror_nets(nodes)
    assert pattern.island_strips(nodes, mirror_nets, "S") == "S S Y1 S S S X S S S Y2 S S".split()
    assert pattern.island_strips(nodes, cascode_nets, "S") == "S Y1 OUT Y1 S X IN X S Y2 OUT Y2 S".split()
    with pytest.raises(pattern.PatternError):
        pattern.mirror_row(3, 2, 1)




SWITCH = "switch_nfet_medium"
CMOS = "switch_cmos_medium"
BARE = "switch_nfet_medium_bare"


def shorted(path, kind, net):
    """The record of the dummy of one kind whose source and drain are both on a net."""
    found = [device for _, device in device_lines(path.read_text())
             if kind in device.model and device.terminals == (net, net)]
    assert len(found) == 1, f"{len(found)} {kind} dummies on {net}"
    return found[0]


def edit_device(path, target, change):
    """Rewrite the record of one device, found by its position."""
    edit_devices(path, lambda device, line: change(line) if (device.x, device.y) == (target.x, target.y) else line)


def set_gate(line, net):
    """Put a transistor record's gate on another net."""
    match = re.search(r'("VSS"|"VDD") "([^"]*)"', line)
    assert match, line
    return line[:match.start(2)] + net + line[match.end(2):]


def test_switch_dummy_of_full_width_fails(tmp_path, capsys):
    extraction, _ = copy_cell(SWITCH, tmp_path)
    target = shorted(extraction, "nfet", "B")
    edit_device(extraction, target, lambda line: resize(line, round(target.w), 0))
    code, output = run(capsys, tmp_path, SWITCH)
    assert code == 1, output
    assert "the nfet dummy on B at" in output and "has w = 4 um and l = 0.15 um, where it should have w = 2 um" in output


@pytest.mark.parametrize("units", [1, -1])
def test_switch_dummy_just_off_half_width_fails(tmp_path, capsys, units):
    """A dummy 0.005 um wider or narrower than half the switch fails."""
    extraction, _ = copy_cell(SWITCH, tmp_path)
    target = shorted(extraction, "nfet", "A")
    edit_device(extraction, target, lambda line: resize(line, units, 0))
    code, output = run(capsys, tmp_path, SWITCH)
    assert code == 1, output
    assert f"has w = {2 + units * 0.005:g} um and l = 0.15 um, where it should have w = 2 um" in output


@pytest.mark.parametrize("cell, kind", [(SWITCH, "nfet"), (CMOS, "pfet")])
@pytest.mark.parametrize("net", ["A", "B"])
def test_switch_dummy_missing_on_one_side_fails(tmp_path, capsys, cell, kind, net):
    extraction, _ = copy_cell(cell, tmp_path)
    target = shorted(extraction, kind, net)
    edit_device(extraction, target, lambda line: None)
    code, output = run(capsys, tmp_path, cell)
    assert code == 1, output
    assert f"0 {kind} dummies with source and drain on {net}" in output and "where the table gives 1" in output


@pytest.mark.parametrize("cell, kind, wrong, right", [(SWITCH, "nfet", "CLK", "CLKB"), (CMOS, "pfet", "CLKB", "CLK")])
def test_switch_dummy_gate_on_the_wrong_phase_fails(tmp_path, capsys, cell, kind, wrong, right):
    extraction, _ = copy_cell(cell, tmp_path)
    target = shorted(extraction, kind, "B")
    clkb = target.gate if kind == "nfet" else shorted(extraction, "nfet", "B").gate
    edit_device(extraction, target, lambda line: set_gate(line, "CLK" if wrong == "CLK" else clkb))
    code, output = run(capsys, tmp_path, cell)
    assert code == 1, output
    assert f"the {kind} dummy on B at" in output and f"has its gate on {wrong}, not on {right}" in output


def test_switch_dummies_on_the_wrong_sides_fail(tmp_path, capsys):
    """The A dummy and the B dummy trade nets, so each lies on the other's side of the switch."""
    extraction, _ = copy_cell(SWITCH, tmp_path)
    left, right = shorted(extraction, "nfet", "A"), shorted(extraction, "nfet", "B")
    edit_device(extraction, left, lambda line: line.replace('"A"', '"B"'))
    edit_device(extraction, right, lambda line: line.replace('"B"', '"A"'))
    code, output = run(capsys, tmp_path, SWITCH)
    assert code == 1, output
    assert "the nfet dummy on A at" in output and "is not on the side of the switch" in output and "where port A is" in output
    assert "where port B is" in output


def test_switch_without_dummies_passes(tmp_path, capsys):
    copy_cell(BARE, tmp_path)
    code, output = run(capsys, tmp_path, BARE)
    assert code == 0, output
    assert "dummies 0" in output


def test_switch_with_dummies_where_the_table_gives_none_fails(tmp_path, capsys):
    copy_cell(SWITCH, tmp_path)
    other = tmp_path / "table.tsv"
    other.write_text(f"{SWITCH}\tswitch\t-kind nfet -w 4 -l 0.15 -dummies 0\n")
    code, output = run(capsys, tmp_path, SWITCH, table=other)
    assert code == 1, output
    assert "1 nfet dummies with source and drain on A and gate on CLKB found where the table gives 0" in output


def test_switch_missing_ring_fails(tmp_path, capsys):
    _, layout = copy_cell(SWITCH, tmp_path)
    edit_layout(layout, lambda layout, top: top.shapes(layout.find_layer(*geometry.TAP)).clear())
    code, output = run(capsys, tmp_path, SWITCH)
    assert code == 1, output
    assert "no tap ring" in output


def test_switch_n_well_ring_with_a_gap_fails(tmp_path, capsys):
    _, layout = copy_cell(CMOS, tmp_path)

    # Cut a slot through the n-tap ring's left side, halfway up the pfet row
    def cut(layout, top):
        index = layout.find_layer(*geometry.TAP)
        tap = db.Region(top.shapes(index))
        pfets = db.Region(top.begin_shapes_rec(layout.find_layer(*geometry.NWELL))).merged()
        well = max(pfets.each(), key=lambda polygon: polygon.area()).bbox()
        slot = db.Box(well.left, well.center().y - 250, well.left + 1500, well.center().y + 250)
        top.shapes(index).clear()
        top.shapes(index).insert(tap - db.Region(slot))

    edit_layout(layout, cut)
    code, output = run(capsys, tmp_path, CMOS)
    assert code == 1, output
    assert "no closed n-tap in n-well ring surrounds the pfet devices" in output
    assert "p-tap" not in output


def test_switch_missing_inverter_fails(tmp_path, capsys):
    extraction, _ = copy_cell(SWITCH, tmp_path)
    edit_devices(extraction, lambda device, line: None if device.gate == "CLK" and "VSS" in device.terminals else line)
    code, output = run(capsys, tmp_path, SWITCH)
    assert code == 1, output
    assert "no drive inverter found" in output


def test_switch_of_another_width_fails(tmp_path, capsys):
    extraction, _ = copy_cell(SWITCH, tmp_path)
    target = next(device for _, device in device_lines(extraction.read_text()) if sorted(device.terminals) == ["A", "B"])
    edit_device(extraction, target, lambda line: resize(line, -2, 0))
    code, output = run(capsys, tmp_path, SWITCH)
    assert code == 1, output
    assert "the nfet switch at" in output and "has w = 3.99 um" in output


@pytest.mark.parametrize("missing", ["extraction", "layout"])
def test_switch_missing_input_fails(tmp_path, capsys, missing):
    extraction, layout = copy_cell(SWITCH, tmp_path)
    (extraction if missing == "extraction" else layout).unlink()
    code, output = run(capsys, tmp_path, SWITCH)
    assert code == 1
    assert f"{SWITCH}: FAIL: no {'extraction' if missing == 'extraction' else 'GDS'} file" in output


def test_switch_garbled_extraction_fails(tmp_path, capsys):
    extraction, _ = copy_cell(SWITCH, tmp_path)
    edit_devices(extraction, lambda device, line: line.rsplit(" ", 3)[0])
    code, output = run(capsys, tmp_path, SWITCH)
    assert code == 1
    assert "can't read the line" in output


def test_switch_with_no_devices_fails(tmp_path, capsys):
    extraction, _ = copy_cell(SWITCH, tmp_path)
    edit_devices(extraction, lambda device, line: None)
    code, output = run(capsys, tmp_path, SWITCH)
    assert code == 1
    assert f"{SWITCH}: FAIL: the extraction lists no devices" in output


@pytest.mark.parametrize("options", ["-kind nmos -w 4 -l 0.15", "-kind nfet -w abc -l 0.15", "-kind nfet -w 4", "-kind nfet -w 4 -l 0.15 -dummies 2"])
def test_switch_with_garbled_table_options_fails(tmp_path, capsys, options):
    copy_cell(SWITCH, tmp_path)
    garbled = tmp_path / "table.tsv"
    garbled.write_text(f"{SWITCH}\tswitch\t{options}\n")
    code, output = run(capsys, tmp_path, SWITCH, table=garbled)
    assert code == 1, output
    assert "no kind, w, l and dummies that can be read" in output


# pnp arrays

PNP = "pnparray_small"
PNP_LARGE = "pnparray_large"


def set_pnp_nets(line, base=None, emitter=None, collector=None):
    """Put a pnp record's base, emitter or collector on another net."""
    fields = line.split(" ")
    for index, net in ((8, base), (11, emitter), (14, collector)):
        if net is not None:
            fields[index] = f'"{net}"'
    return " ".join(fields)


def pnps(path, emitter=None):
    """The pnp records on an emitter net, or all of them, bottom row first, left to right."""
    found = [device for _, device in device_lines(path.read_text()) if emitter is None or device.terminals[0] == emitter]
    return sorted(found, key=lambda device: (device.y, device.x))


def edit_pnp(path, target, change):
    edit_devices(path, lambda device, line: change(line) if (device.x, device.y) == (target.x, target.y) else line)


def test_pnparray_cells_pass_with_their_counts(capsys):
    for cell, rings in ((PNP, 1), (PNP_LARGE, 2)):
        code, output = run(capsys, BUILD, cell)
        print(output)
        assert code == 0, output
        dummies = (3 + 2 * rings) ** 2 - 9
        assert f"pass (units 9, dummies {dummies}, centroid_offset_nm 0.0, rings 1)" in output


@pytest.mark.parametrize("units, fails", [(9, True), (7, False)])
def test_pnparray_unit_moved_at_the_limit(tmp_path, capsys, units, fails):
    """One of the eight moved by 9 units of 5 nm moves their centroid 5.6 nm, by 7 units 4.4 nm."""
    extraction, _ = copy_cell(PNP, tmp_path)
    target = pnps(extraction, "E8")[0]
    edit_pnp(extraction, target, lambda line: shift(line, units))
    code, output = run(capsys, tmp_path, PNP)
    if fails:
        assert code == 1, output
        assert "the centroid of the E8 units is 5.6 nm from the E1 unit, more than 5 nm" in output
    else:
        assert code == 0, output


def test_pnparray_centre_unit_moved_fails(tmp_path, capsys):
    extraction, _ = copy_cell(PNP, tmp_path)
    target = pnps(extraction, "E1")[0]
    edit_pnp(extraction, target, lambda line: shift(line, 2))
    code, output = run(capsys, tmp_path, PNP)
    assert code == 1, output
    assert "the centroid of the E8 units is 10.0 nm from the E1 unit" in output


@pytest.mark.parametrize("which, row, found", [(0, 5, "-dddd"), (-1, 1, "dddd-")])
def test_pnparray_missing_dummy_fails(tmp_path, capsys, which, row, found):
    extraction, _ = copy_cell(PNP, tmp_path)
    target = pnps(extraction, "B")[which]
    edit_devices(extraction, lambda device, line: None if (device.x, device.y) == (target.x, target.y) else line)
    code, output = run(capsys, tmp_path, PNP)
    assert code == 1, output
    assert f"row {row} of 5 from the top reads {found} where the table's pattern gives ddddd" in output


def test_pnparray_dummy_carrying_current_fails(tmp_path, capsys):
    extraction, _ = copy_cell(PNP, tmp_path)
    target = pnps(extraction, "B")[0]
    edit_pnp(extraction, target, lambda line: set_pnp_nets(line, emitter="net7"))
    code, output = run(capsys, tmp_path, PNP)
    assert code == 1, output
    assert (f"the device at {place(extraction, target)} has its emitter on net7, which is neither E1 nor E8 "
            "nor its base B, so as a dummy it would carry current") in output


def test_pnparray_dummy_on_the_eight_fails(tmp_path, capsys):
    extraction, _ = copy_cell(PNP, tmp_path)
    target = pnps(extraction, "B")[0]
    edit_pnp(extraction, target, lambda line: set_pnp_nets(line, emitter="E8"))
    code, output = run(capsys, tmp_path, PNP)
    assert code == 1, output
    assert "9 units with the emitter on E8 found where the table gives 8" in output
    assert "row 5 of 5 from the top reads Ndddd where the table's pattern gives ddddd" in output


def test_pnparray_dummy_with_its_base_off_b_fails(tmp_path, capsys):
    """A dummy with emitter and base on one net of its own carries no current but hangs off B."""
    extraction, _ = copy_cell(PNP, tmp_path)
    target = pnps(extraction, "B")[-1]
    edit_pnp(extraction, target, lambda line: set_pnp_nets(line, base="net7", emitter="net7"))
    code, output = run(capsys, tmp_path, PNP)
    assert code == 1, output
    assert f"the dummy at {place(extraction, target)} has its base on net7, not B" in output


def test_pnparray_unit_of_the_eight_on_e1_fails(tmp_path, capsys):
    extraction, _ = copy_cell(PNP, tmp_path)
    target = pnps(extraction, "E8")[-1]
    edit_pnp(extraction, target, lambda line: set_pnp_nets(line, emitter="E1"))
    code, output = run(capsys, tmp_path, PNP)
    assert code == 1, output
    assert "2 units with the emitter on E1 found where the table gives 1" in output
    assert "7 units with the emitter on E8 found where the table gives 8" in output
    assert "row 2 of 5 from the top reads dNN1d where the table's pattern gives dNNNd" in output


@pytest.mark.parametrize("terminal, net, message", [
    ("base", "C", "has its base on C, not B"),
    ("collector", "B", "has its collector on B, not C"),
])
def test_pnparray_unit_with_a_terminal_on_the_wrong_net_fails(tmp_path, capsys, terminal, net, message):
    extraction, _ = copy_cell(PNP, tmp_path)
    target = pnps(extraction, "E1")[0]
    edit_pnp(extraction, target, lambda line: set_pnp_nets(line, **{terminal: net}))
    code, output = run(capsys, tmp_path, PNP)
    assert code == 1, output
    assert f"the unit of E1 at {place(extraction, target)} {message}" in output


def test_pnparray_missing_ring_fails(tmp_path, capsys):
    """The top cell's tap is the ring alone; the units' collector rings are in the kit's cell."""
    _, layout = copy_cell(PNP, tmp_path)
    edit_layout(layout, lambda layout, top: top.shapes(layout.find_layer(*geometry.TAP)).clear())
    code, output = run(capsys, tmp_path, PNP)
    assert code == 1, output
    assert "no closed p-tap ring surrounds the grid outside the units' own collector rings" in output


def test_pnparray_ring_with_a_gap_fails(tmp_path, capsys):
    _, layout = copy_cell(PNP, tmp_path)

    # Cut a slot through the left side of the ring
    def cut(layout, top):
        index = layout.find_layer(*geometry.TAP)
        tap = db.Region(top.shapes(index))
        box = tap.bbox()
        slot = db.Box(box.left - 100, box.center().y - 250, box.left + 1000, box.center().y + 250)
        top.shapes(index).clear()
        top.shapes(index).insert(tap - db.Region(slot))

    edit_layout(layout, cut)
    code, output = run(capsys, tmp_path, PNP)
    assert code == 1, output
    assert "no closed p-tap ring surrounds the grid" in output


def test_pnparray_device_off_the_layout_fails(tmp_path, capsys):
    """A record moved 1 um to the left of its well's corner lies on the collector ring."""
    extraction, _ = copy_cell(PNP, tmp_path)
    target = pnps(extraction, "E1")[0]
    edit_pnp(extraction, target, lambda line: shift(line, -200))
    code, output = run(capsys, tmp_path, PNP)
    assert code == 1, output
    assert "lies on no pnp well of the GDS" in output


@pytest.mark.parametrize("missing", ["extraction", "layout"])
def test_pnparray_missing_input_fails(tmp_path, capsys, missing):
    extraction, layout = copy_cell(PNP, tmp_path)
    (extraction if missing == "extraction" else layout).unlink()
    code, output = run(capsys, tmp_path, PNP)
    assert code == 1
    assert f"{PNP}: FAIL: no {'extraction' if missing == 'extraction' else 'GDS'} file" in output


def test_pnparray_truncated_record_fails(tmp_path, capsys):
    extraction, _ = copy_cell(PNP, tmp_path)
    edit_devices(extraction, lambda device, line: line.rsplit(" ", 3)[0])
    code, output = run(capsys, tmp_path, PNP)
    assert code == 1
    assert "can't read the line" in output and "expected 3 terminals" in output


def test_pnparray_with_no_devices_fails(tmp_path, capsys):
    extraction, _ = copy_cell(PNP, tmp_path)
    edit_devices(extraction, lambda device, line: None)
    code, output = run(capsys, tmp_path, PNP)
    assert code == 1
    assert f"{PNP}: FAIL: the extraction lists no devices" in output


def test_pnparray_of_another_device_fails(tmp_path, capsys):
    copy_cell(PNP, tmp_path)
    other = tmp_path / "table.tsv"
    other.write_text(f"{PNP}\tpnparray\t-device pnp_05v5_W3p40L3p40\n")
    code, output = run(capsys, tmp_path, PNP, table=other)
    assert code == 1, output
    assert "is no sky130_fd_pr__pnp_05v5_W3p40L3p40" in output


@pytest.mark.parametrize("options", ["-device pnp_05v5_W1p00L1p00", "-dummy_ring 1", "-device pnp_05v5_W0p68L0p68 -ratio 3",
                                     "-device pnp_05v5_W0p68L0p68 -dummy_ring abc", "-device pnp_05v5_W0p68L0p68 -dummy_ring 0"])
def test_pnparray_with_garbled_table_options_fails(tmp_path, capsys, options):
    copy_cell(PNP, tmp_path)
    garbled = tmp_path / "table.tsv"
    garbled.write_text(f"{PNP}\tpnparray\t{options}\n")
    code, output = run(capsys, tmp_path, PNP, table=garbled)
    assert code == 1, output
    assert "no device, ratio and dummy rings that can be read" in output


# Resistor arrays

RESARRAY = "resarray_small"
RESARRAY_CENTRED = "resarray_large"


def resistors(path):
    """Resistor records of an extraction as (line number, device), bottom to top."""
    return sorted(((number, device) for number, device in device_lines(path.read_text()) if device.kind == "res"),
                  key=lambda pair: pair[1].y)


def move_along(line, units):
    """Move a device record up the row by whole extraction units."""
    fields = line.split(" ")
    fields[4] = str(int(fields[4]) + units)
    fields[6] = str(int(fields[6]) + units)
    return " ".join(fields)


def edit_resistor(path, target, change):
    """Rewrite the record of one resistor, found by its position."""
    edit_devices(path, lambda device, line: change(line) if (device.x, device.y) == (target.x, target.y) else line)


def test_resarray_library_cells_pass(capsys):
    cells = [cell for cell, (procedure, _) in geometry.table.read().items() if procedure == "resarray"]
    print(f"checking {len(cells)} resistor arrays")
    code = geometry.main(["--build", str(BUILD), *cells])
    output = capsys.readouterr().out
    assert code == 0, output
    assert output.count(": pass (") == len(cells)


def test_resarray_moved_segment_fails_with_hand_offset(tmp_path, capsys):
    extraction, _ = copy_cell(RESARRAY, tmp_path)
    foot = next(device for _, device in resistors(extraction) if "F" in device.terminals)

    # Move the foot's segment, the lower part of T1 alone, 2 units of 5 nm up the row
    edit_resistor(extraction, foot, lambda line: move_along(line, 2))
    code, output = run(capsys, tmp_path, RESARRAY)
    assert code == 1, output
    assert "lies off the row's pitch" in output
    assert "the segments below T1 are not symmetric about the row's centre: their centroid is 10.0 nm from it" in output


def test_resarray_missing_end_dummy_fails(tmp_path, capsys):
    extraction, _ = copy_cell(RESARRAY, tmp_path)
    lowest = resistors(extraction)[0][1]
    assert lowest.terminals == ("B", "B")
    edit_resistor(extraction, lowest, lambda line: None)
    code, output = run(capsys, tmp_path, RESARRAY)
    assert code == 1, output
    assert "1 dummies with both ends on B found where the table gives 2" in output
    assert "the row's first segment along y" in output and "is no dummy with both ends on B" in output


def test_resarray_segment_of_another_length_fails(tmp_path, capsys):
    extraction, _ = copy_cell(RESARRAY, tmp_path)
    segment = resistors(extraction)[3][1]
    edit_resistor(extraction, segment, lambda line: re.sub(r" l=(\d+) ", lambda match: f" l={int(match.group(1)) + 2} ", line))
    code, output = run(capsys, tmp_path, RESARRAY)
    assert code == 1, output
    assert "is 1.41 um wide and 0.97 um long, where the table gives 1.41 um and 0.96 um" in output


def test_resarray_segment_of_another_width_fails(tmp_path, capsys):
    extraction, _ = copy_cell(RESARRAY, tmp_path)
    segment = resistors(extraction)[2][1]
    edit_resistor(extraction, segment, lambda line: line.replace("res_high_po_1p41", "res_high_po_2p85"))
    code, output = run(capsys, tmp_path, RESARRAY)
    assert code == 1, output
    assert "(sky130_fd_pr__res_high_po_2p85)" in output and "is no sky130_fd_pr__res_high_po_1p41 segment" in output


def test_resarray_missing_ring_fails(tmp_path, capsys):
    _, layout = copy_cell(RESARRAY, tmp_path)
    edit_layout(layout, lambda layout, top: top.shapes(layout.find_layer(*geometry.TAP)).clear())
    code, output = run(capsys, tmp_path, RESARRAY)
    assert code == 1, output
    assert "no tap ring" in output


def test_resarray_ring_with_a_gap_fails(tmp_path, capsys):
    _, layout = copy_cell(RESARRAY, tmp_path)

    # Cut a 1 um slot through the left side of the ring
    def cut(layout, top):
        index = layout.find_layer(*geometry.TAP)
        tap = db.Region(top.shapes(index))
        box = tap.bbox()
        slot = db.Box(box.left - 100, box.center().y - 500, box.left + 2000, box.center().y + 500)
        top.shapes(index).clear()
        top.shapes(index).insert(tap - db.Region(slot))

    edit_layout(layout, cut)
    code, output = run(capsys, tmp_path, RESARRAY)
    assert code == 1, output
    assert "no closed p-tap ring surrounds the segments" in output


def test_resarray_segments_of_two_parts_swapped_fail(tmp_path, capsys):
    extraction, _ = copy_cell(RESARRAY_CENTRED, tmp_path)

    # Swap the foot's segment at the bottom of the row with the head's above it
    found = [device for _, device in resistors(extraction)]
    foot = next(device for device in found if "F" in device.terminals)
    head = next(device for device in found if "H" in device.terminals)
    units = round(head.y - foot.y)
    places = {(foot.x, foot.y): units, (head.x, head.y): -units}
    edit_devices(extraction, lambda device, line: move_along(line, places[device.x, device.y])
                 if (device.x, device.y) in places else line)
    code, output = run(capsys, tmp_path, RESARRAY_CENTRED)
    assert code == 1, output
    assert "the row along y reads d 1 0 0 1 1 0 1 0 d where the table's pattern gives d 0 1 0 1 1 0 1 0 d" in output
    assert "the segments below T1 are not symmetric about the row's centre" in output


def test_resarray_dummy_with_one_end_off_the_body_fails(tmp_path, capsys):
    extraction, _ = copy_cell(RESARRAY, tmp_path)
    dummy = resistors(extraction)[-1][1]
    edit_resistor(extraction, dummy, lambda line: line.replace('"B" 564', '"net9" 282', 1).replace('"B" 0 0', '"B" 282 0'))
    code, output = run(capsys, tmp_path, RESARRAY)
    assert code == 1, output
    assert "has one end on B and the other on net9" in output


def test_resarray_broken_string_fails(tmp_path, capsys):
    extraction, _ = copy_cell(RESARRAY, tmp_path)
    head = next(device for _, device in resistors(extraction) if "H" in device.terminals)
    edit_resistor(extraction, head, lambda line: line.replace('"H"', '"loose"'))
    code, output = run(capsys, tmp_path, RESARRAY)
    assert code == 1, output
    assert "net loose joins 1 segments, where the string joins two" in output


@pytest.mark.parametrize("missing", ["extraction", "layout"])
def test_resarray_missing_input_fails(tmp_path, capsys, missing):
    extraction, layout = copy_cell(RESARRAY, tmp_path)
    (extraction if missing == "extraction" else layout).unlink()
    code, output = run(capsys, tmp_path, RESARRAY)
    assert code == 1
    assert f"{RESARRAY}: FAIL: no {'extraction' if missing == 'extraction' else 'GDS'} file" in output


def test_resarray_garbled_extraction_fails(tmp_path, capsys):
    extraction, _ = copy_cell(RESARRAY, tmp_path)
    edit_devices(extraction, lambda device, line: line.rsplit(" ", 3)[0])
    code, output = run(capsys, tmp_path, RESARRAY)
    assert code == 1
    assert "can't read the line" in output and "expected a body and 2 ends" in output


def test_resarray_with_no_devices_fails(tmp_path, capsys):
    extraction, _ = copy_cell(RESARRAY, tmp_path)
    edit_devices(extraction, lambda device, line: None)
    code, output = run(capsys, tmp_path, RESARRAY)
    assert code == 1
    assert f"{RESARRAY}: FAIL: the extraction lists no devices" in output


@pytest.mark.parametrize("options, message", [
    ("-width 1.4 -length 0.96 -segments 5 -taps 1", "no width, length, segments, taps and dummies that can be read"),
    ("-width 1.41 -length abc -segments 5 -taps 1", "no width, length, segments, taps and dummies that can be read"),
    ("-width 1.41 -length 0.96 -taps 1", "no width, length, segments, taps and dummies that can be read"),
    ("-width 1.41 -length 0.96 -segments 5 -taps {1 x}", "no width, length, segments, taps and dummies that can be read"),
    ("-width 1.41 -length 0.96 -segments 5 -taps 5", "needs taps in rising order from 1 to 4"),
    ("-width 1.41 -length 0.96 -segments 5 -taps {3 1}", "needs taps in rising order from 1 to 4"),
])
def test_resarray_with_garbled_table_options_fails(tmp_path, capsys, options, message):
    copy_cell(RESARRAY, tmp_path)
    garbled = tmp_path / "table.tsv"
    garbled.write_text(f"{RESARRAY}\tresarray\t{options}\n")
    code, output = run(capsys, tmp_path, RESARRAY, table=garbled)
    assert code == 1, output
    assert message in output


def test_resarray_table_of_another_pattern_fails(tmp_path, capsys):
    copy_cell(RESARRAY, tmp_path)
    other = tmp_path / "table.tsv"
    other.write_text(f"{RESARRAY}\tresarray\t-width 1.41 -length 0.96 -segments 5 -taps 2\n")
    code, output = run(capsys, tmp_path, RESARRAY, table=other)
    assert code == 1, output
    assert "the row along y reads d 1 1 0 1 1 d where the table's pattern gives d 0 1 1 1 0 d" in output


def test_resarray_patterns_are_those_of_the_layout():
    """The Python twins give the rows that the Tcl tests hold for crispcells::resarray_row and resarray_string."""
    from cells import pattern
    assert pattern.resarray_row(5, [1]) == [1, 1, 0, 1, 1]
    assert pattern.resarray_row(8, [1]) == [1, 1, 1, 0, 1, 1, 1, 1]
    assert pattern.resarray_row(8, [4]) == [0, 1, 0, 1, 1, 0, 1, 0]
    assert pattern.resarray_row(7, [1, 3]) == [2, 1, 2, 0, 2, 1, 2]
    assert pattern.resarray_row(6, [2, 3]) == [0, 2, 1, 2, 2, 0]
    assert pattern.resarray_couples([1, 4, 11, 15, 1]) == ([(0, 2), (3, 4)], None)
    assert pattern.resarray_couples([1, 2, 3, 1]) == ([(2, 3)], 0)
    assert pattern.resarray_string([1, 1, 1, 0, 1, 1, 1, 1]) == [3, 0, 1, 2, 4, 5, 6, 7]
    assert pattern.resarray_symmetric(8, [1]) == [False]
    assert pattern.resarray_symmetric(32, [1, 5, 16, 31]) == [False, False, True, False]
    for segments, taps in ((1, [1]), (5, []), (5, [0]), (5, [5]), (5, [2, 2]), (5, [3, 1])):
        with pytest.raises(pattern.PatternError):
            pattern.resarray_row(segments, taps)
