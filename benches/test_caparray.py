"""Capacitor array bench tests."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from benches import caparray, caparray_deck, testing
from cells import table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "caparray"
CASE_TABLE = CASES / "table.tsv"
STAND_IN = CASES / "standin.spice"
CONFIGURATION = ROOT / "signoff" / "crispcells.toml"
LIMITS = ROOT / "signoff" / "crispcells.limits.toml"
PAIR_CELL = "caparray_pair_medium"


def run_post(folder, table=CASE_TABLE, log_case=None):
    """Run the post script as signoff does, on a case copied to run.log."""
    case = CASES / log_case if log_case is not None else None
    return testing.run_post("caparray.py", folder, ["--table", str(table)], case=case)


def post_figures(folder, log_case):
    return testing.passed_figures(run_post(folder, log_case=log_case))


def rows():
    """Return {name: spec row} of the configuration and its locked limits."""
    found = {}
    for path in (CONFIGURATION, LIMITS):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            found[row["name"]] = row
    return found


def limit(row):
    """Return the one max of a locked or own row, checking its figure."""
    spec = rows()[row]
    assert set(spec) & {"min", "max"} == {"max"}, f"{row} is not a lone max"
    return spec["max"]


def test_ratio_error_just_past_and_just_inside_the_limit(tmp_path):
    found = post_figures(tmp_path, "limit_ratio.txt")

    # Check bit 5 of the small array just past the limit
    assert found["ratio_error_pct_s"] == pytest.approx(1.01, rel=1e-5)
    assert limit("cap_ratio_s") < found["ratio_error_pct_s"]

    # Check bit 5 of the medium array just inside it
    assert found["ratio_error_pct_m"] == pytest.approx(0.99, rel=1e-5)
    assert found["ratio_error_pct_m"] < limit("cap_ratio_m")
    assert found["ratio_error_pct_l"] == 0


def test_dnl_just_past_and_just_inside_the_limit(tmp_path):
    found = post_figures(tmp_path, "limit_dnl.txt")

    # Check the step into code 32, from a long bit 5, on both sides of the limit
    assert found["dnl_lsb_s"] == pytest.approx(0.505, rel=1e-5)
    assert found["dnl_code_s"] == 32
    assert limit("cap_dnl_s") < found["dnl_lsb_s"]
    assert found["dnl_lsb_m"] == pytest.approx(0.495, rel=1e-5)
    assert found["dnl_lsb_m"] < limit("cap_dnl_m")
    assert found["dnl_lsb_l"] == pytest.approx(0, abs=1e-9)


def test_pair_mismatch_just_past_and_just_inside_the_limit(tmp_path):
    found = post_figures(tmp_path, "limit_ratio.txt")
    past = found["pair_mismatch_pct_caparray_pair_small"]
    inside = found["pair_mismatch_pct_caparray_pair_medium"]
    assert past == pytest.approx(100 * 10.1 / 1005.05, rel=1e-5)
    assert inside == pytest.approx(100 * 9.9 / 1004.95, rel=1e-5)
    assert limit("cap_mismatch_caparray_pair_small") < past
    assert inside < limit("cap_mismatch_caparray_pair_medium")


def test_the_worst_bit_is_picked_in_either_order(tmp_path):
    found = post_figures(tmp_path, "order_ratio.txt")

    # Check a worst bit 1 in the small array and a worst bit 5 in the medium one
    assert found["ratio_error_pct_t1_s"] == pytest.approx(2.0, rel=1e-5)
    assert found["ratio_error_pct_t5_s"] == pytest.approx(0.1, rel=1e-5)
    assert found["ratio_error_pct_s"] == pytest.approx(2.0, rel=1e-5)
    assert found["ratio_error_pct_t1_m"] == pytest.approx(0.1, rel=1e-5)
    assert found["ratio_error_pct_t5_m"] == pytest.approx(2.0, rel=1e-5)
    assert found["ratio_error_pct_m"] == pytest.approx(2.0, rel=1e-5)


def test_the_worst_dnl_is_picked_in_either_sign(tmp_path):
    found = post_figures(tmp_path, "order_dnl.txt")

    # Check a worst positive step into code 32 beside a negative one into 16.
    # Bits of 15.9 and 32.3 units sum to 63.2, so the LSB is 63.2 / 63 units.
    lsb = 63.2 / 63
    assert found["dnl_signed_lsb_s"] == pytest.approx(1.4 / lsb - 1, rel=1e-5)
    assert found["dnl_lsb_s"] == pytest.approx(1.4 / lsb - 1, rel=1e-5)
    assert found["dnl_code_s"] == 32

    # Check a worst negative step into code 16 beside a positive one into 32
    lsb = 62.5 / 63
    assert found["dnl_signed_lsb_m"] == pytest.approx(0.7 / lsb - 1, rel=1e-5)
    assert found["dnl_lsb_m"] == pytest.approx(1 - 0.7 / lsb, rel=1e-5)
    assert found["dnl_code_m"] == 16


def test_the_first_prototype_fails_both_rows(tmp_path):
    found = post_figures(tmp_path, "prototype.txt")
    for size in "sml":
        ratio, dnl = found[f"ratio_error_pct_{size}"], found[f"dnl_lsb_{size}"]
        print(f"prototype 34.5:19:9.5:5.5:3:1.5, size {size}: ratio error {ratio:.2f} %, "
              f"DNL {found[f'dnl_signed_lsb_{size}']:.3f} LSB")

        # Check bit 5, 34.5 against 32 times 1.5, and the step into code 32
        assert ratio == pytest.approx(100 * (1 - 34.5 / 48), rel=1e-5)
        assert ratio == pytest.approx(28, abs=0.5)
        assert found[f"dnl_signed_lsb_{size}"] == pytest.approx((34.5 - 38.5) * 63 / 73 - 1, rel=1e-5)
        assert found[f"dnl_signed_lsb_{size}"] == pytest.approx(-4.5, abs=0.1)
        assert ratio > limit(f"cap_ratio_{size}")
        assert dnl > limit(f"cap_dnl_{size}")


def test_an_exact_array_gives_zero(tmp_path):
    found = post_figures(tmp_path, "exact.txt")
    for size in "sml":
        assert found[f"ratio_error_pct_{size}"] == 0
        assert found[f"dnl_lsb_{size}"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("log_case, message", [
    (None, "no ngspice output"),
    ("missing_bit.txt", "caparray_binary_medium: no value for cap_ff_t3_caparray_binary_medium"),
    ("missing_cell.txt", "caparray_binary_large: no value for cap_ff_t5_caparray_binary_large"),
    ("missing_pair.txt", "caparray_pair_large: no value for cap_ff_bot_t0_caparray_pair_large"),
    ("garbled.txt", "cap_ff_t2_caparray_binary_small has no number: '4.0O000000e+02'"),
    ("empty_value.txt", "cap_ff_t0_caparray_binary_large has no number: ''"),
    ("negative.txt", "cap_ff_t4_caparray_binary_medium is -1.60000000e+03, not a positive"),
    ("zero.txt", "cap_ff_bot_g_caparray_pair_small is 0.00000000e+00, not a positive"),
    ("nan.txt", "cap_ff_t5_caparray_binary_small is nan, not a positive"),
    ("printed_twice.txt", "cap_ff_t1_caparray_binary_small is printed twice"),
])
def test_bad_output_fails_with_no_figure(tmp_path, log_case, message):
    result = run_post(tmp_path, log_case=log_case)
    assert result.returncode != 0
    assert message in result.stderr
    assert not testing.figures(result.stdout), f"figures printed despite the failure: {result.stdout}"


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("caparray_binary_small\t", "caparray_binary_tiny\t"),
     "size s: the cell table has no caparray cell caparray_binary_small"),
    (lambda text: text.replace("-unit 10 -weights {32 16 8 4 2 1}", "-unit 10 -weights {16 16 8 4 2 1}"),
     "size m: caparray_binary_medium is not a grounded array of weights 32 16 8 4 2 1"),
    (lambda text: text.replace("-unit 20 -weights {32 16 8 4 2 1} -bottom ground",
                               "-unit 20 -weights {32 16 8 4 2 1} -bottom BOT"),
     "size l: caparray_binary_large is not a grounded array of weights 32 16 8 4 2 1"),
    (lambda text: text.replace("-weights {1 1} -bottom BOT", "-weights {1 x} -bottom BOT"),
     "-weights {1 x} is not a list of whole numbers"),
    (lambda text: text.replace("-bottom BOT", "-bottom T1"),
     "-bottom T1 is neither ground nor a net name other than G and the top plates"),
    (lambda text: text.replace("-bottom BOT", "-bottom 2BOT"), "-bottom 2BOT is neither ground nor a net name"),
])
def test_bad_table_fails_with_no_figure(tmp_path, edit, message):
    edited = tmp_path / "table.tsv"
    edited.write_text(edit(CASE_TABLE.read_text()))
    result = run_post(tmp_path, table=edited, log_case="exact.txt")
    assert result.returncode != 0
    assert message in result.stderr
    assert not testing.figures(result.stdout)


def test_missing_signoff_folder_fails():
    result = testing.run_without_folder("caparray.py")
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert not testing.figures(result.stdout)


def deck_copies(text, cell, array):
    """Check one cell's copies in a deck: one driven port each, every port on its own source."""
    copies = re.findall(rf"^X{cell}_(\w+) (.*) {cell}$", text, re.MULTILINE)
    assert [driven for driven, _ in copies] == [port.lower() for port in array.driven], cell
    for driven, nodes in copies:
        expected = [f"n_{cell}_{driven}_{port}".lower() for port in array.ports]
        assert nodes.split() == expected, f"{cell} driven at {driven}"
        for port in array.ports:
            stimulus = " ac 1" if port.lower() == driven else ""
            bias = "0" if port == "G" else r"\{vdd/2\}"
            source = rf"^V{cell}_{driven}_{port.lower()} n_{cell}_{driven}_{port.lower()} 0 dc {bias}{stimulus}$"
            assert len(re.findall(source, text, re.MULTILINE)) == 1, f"{cell} driven at {driven}, port {port}"


def test_deck_covers_every_caparray_cell_of_the_table(tmp_path):
    cells = caparray_deck.caparray_cells()
    print(f"caparray cells of the table: {', '.join(cells)}")

    # Check that the post script finds its three arrays in the table
    assert set(caparray.SIZES.values()) <= set(cells)
    assert all(cells[cell].weights == caparray.BINARY and not cells[cell].floating
               for cell in caparray.SIZES.values())
    assert caparray.pair_cells(cells), "the table has no floating pair"

    # Check the copies and sources of each cell
    deck = tmp_path / "caparray.sp"
    assert caparray_deck.main([str(deck)]) == 0
    text = deck.read_text()
    assert "set num_threads=1" in text
    for cell, array in cells.items():
        deck_copies(text, cell, array)
        for driven in array.driven:
            assert f"print cap_ff_{driven.lower()}_{cell}" in text


def test_deck_names_a_floating_net_as_the_table_does(tmp_path):
    table_path = tmp_path / "table.tsv"
    table_path.write_text("sampler\tcaparray\t-unit 10 -weights {1 1} -bottom N1\n")
    deck = tmp_path / "caparray.sp"
    assert caparray_deck.main([str(deck), "--table", str(table_path)]) == 0
    text = deck.read_text()
    array = caparray_deck.caparray_cells(table_path)["sampler"]
    assert array.ports == ("T1", "T0", "N1", "G")
    deck_copies(text, "sampler", array)
    for name in ("cap_ff_n1_sampler", "cap_ff_n1_g_sampler", "cap_ff_n1_t1_sampler", "cap_ff_n1_t0_sampler"):
        assert f"print {name}" in text


def test_deck_writer_refuses_a_table_without_arrays(tmp_path):
    table_path = tmp_path / "table.tsv"
    table_path.write_text("# no arrays\npair_only\tpair\t-device nfet_01v8 -w 2 -l 1 -fingers 4\n")
    assert caparray_deck.main([str(tmp_path / "caparray.sp"), "--table", str(table_path)]) == 1
    assert not (tmp_path / "caparray.sp").exists()


def stand_in_capacitors():
    """Return {cell: [(node, node, fF)]} of the stand-in netlist."""
    found, cell = {}, None
    for line in STAND_IN.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            cell = words[1]
            found[cell] = []
        elif words and words[0][0] in "Cc":
            assert words[3].endswith("f"), line
            found[cell].append((words[1], words[2], float(words[3][:-1])))
    return found


def between(parts, first, second=None):
    """Sum the capacitors on first, or between first and second."""
    return sum(farad for one, other, farad in parts
               if first in (one, other) and (second is None or second in (one, other)))


def test_stand_in_run_gives_its_capacitors(tmp_path):
    # Run the deck on the stand-in with ngspice
    deck = tmp_path / "caparray.sp"
    assert caparray_deck.main([str(deck), "--table", str(CASE_TABLE), "--include", str(STAND_IN), "--vdd", "1.8"]) == 0
    print(f"running ngspice on {deck.name} with the stand-in cells")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    (tmp_path / "run.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0 and "rror" not in result.stdout + result.stderr, result.stdout[-2000:]
    post = run_post(tmp_path)
    assert post.returncode == 0, post.stderr
    found = testing.figures(post.stdout)
    parts = stand_in_capacitors()

    # Compare every bit with the sum of its capacitors
    for size, cell in caparray.SIZES.items():
        bits = [between(parts[cell], f"T{bit}") for bit in range(6)]
        errors = [100 * abs(bits[bit] / bits[0] / 2 ** bit - 1) for bit in range(1, 6)]
        print(f"{cell}: bits {', '.join(f'{bit:.2f}' for bit in bits)} fF, worst ratio error {max(errors):.4f} %")
        assert found[f"ratio_error_pct_{size}"] == pytest.approx(max(errors), rel=1e-5)

    # Compare every pair figure with its capacitors
    for cell in caparray.pair_cells(caparray_deck.caparray_cells(CASE_TABLE)):
        c1, c0 = between(parts[cell], "T1", "BOT"), between(parts[cell], "T0", "BOT")
        assert found[f"pair_cap_ff_t1_{cell}"] == pytest.approx(c1, rel=1e-5)
        assert found[f"pair_cap_ff_t0_{cell}"] == pytest.approx(c0, rel=1e-5)
        assert found[f"pair_mismatch_pct_{cell}"] == pytest.approx(100 * abs(c1 - c0) / ((c1 + c0) / 2), rel=1e-5)
        assert found[f"bottom_ground_ff_{cell}"] == pytest.approx(between(parts[cell], "BOT", "G"), rel=1e-5)
        assert found[f"top_ground_ff_t1_{cell}"] == pytest.approx(between(parts[cell], "T1", "G"), rel=1e-5)
        assert found[f"top_ground_ff_t0_{cell}"] == pytest.approx(between(parts[cell], "T0", "G"), rel=1e-5)


def test_bench_and_rows_are_configured():
    configuration = tomllib.loads(CONFIGURATION.read_text())
    benches = {bench["name"]: bench for bench in configuration.get("bench", [])}
    assert benches["caparray"]["deck"] == "build/benches/caparray.sp"
    assert benches["caparray"]["post"] == "python3 benches/caparray.py"

    # Check a mismatch row for every floating pair of the table
    found = rows()
    for cell in caparray.pair_cells(caparray_deck.caparray_cells()):
        row = found.get(f"cap_mismatch_{cell}")
        assert row, f"no row cap_mismatch_{cell}"
        assert row["figure"] == f"caparray.pair_mismatch_pct_{cell}"
        assert row["max"] == 1.0 and row.get("about")

    # Check that make schematics writes the deck that signoff reads
    for target in ("schematics", "signoff"):
        result = subprocess.run(["make", "-n", "-B", target], cwd=ROOT, capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stderr
        assert "benches/caparray_deck.py build/benches/caparray.sp" in result.stdout, f"make {target} does not write the deck"


def kit_file(*parts):
    """Return a file of the sky130A kit, which must exist."""
    path = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", *parts)
    assert path.is_file(), f"no kit file {path}"
    return path


def mim_values():
    """Return the area (fF/um2) and perimeter (fF/um) values of Magic's cap_mim_m3_1 defaults."""
    text = kit_file("magic", "sky130A.tcl").read_text()
    match = re.search(r"proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults \{\} \{\s*return \{[^}]*?"
                      r"carea (\S+) cperi (\S+)", text)
    assert match, "no cap_mim_m3_1 defaults in sky130A.tcl"
    return float(match.group(1)), float(match.group(2))


def metal3_values():
    """Return Magic's nominal metal 3 values, in aF/um2 and aF/um, and the side halo in um."""
    text = kit_file("magic", "sky130A.tech").read_text()
    section = text[text.index("\nextract"):]
    nominal = section[section.index("# Nominal capacitances"):]
    nominal = nominal[:nominal.index("\nvariants")]
    values = {}
    for key, pattern in [
            ("area", r"defaultareacap\s+allm3\s+metal3\s+(\S+)\s*$"),
            ("perimeter", r"defaultperimeter\s+allm3\s+metal3\s+(\S+)\s*$"),
            ("side", r"defaultsidewall\s+allm3\s+metal3\s+(\S+)\s+(\S+)\s*$")]:
        match = re.search(pattern, nominal, re.MULTILINE)
        assert match, f"no nominal {key} value of metal 3 in sky130A.tech"
        values[key] = tuple(float(word) for word in match.groups())
    halo = re.search(r"^\s*sidehalo\s+(\S+)\s*$", section, re.MULTILINE)
    assert halo, "no sidehalo in the extract section of sky130A.tech"
    return values["area"][0], values["perimeter"][0], values["side"], float(halo.group(1))


@pytest.fixture(scope="module")
def extracted_pair():
    """Extract the floating pair as signoff does, and return its netlist."""
    print(f"extracting {PAIR_CELL}")
    result = subprocess.run(["signoff", "extract", str(CONFIGURATION.relative_to(ROOT)), PAIR_CELL],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    netlist = ROOT / "build" / "extracted" / f"{PAIR_CELL}.spice"
    assert netlist.is_file(), f"signoff extract wrote no {netlist}"
    return netlist.read_text()


def simulate(folder, cell, netlist):
    """Run the bench's deck on one extracted cell with the kit's typical models."""
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.spice"
    (folder / "extracted.spice").write_text(netlist)
    cells.write_text(f".lib {kit_file('combined', 'sky130.lib.spice')} tt\n.include {folder / 'extracted.spice'}\n")
    deck = folder / "caparray.sp"
    assert caparray_deck.main([str(deck), "--cell", cell, "--include", str(cells), "--vdd", "1.8"]) == 0
    print(f"running ngspice on {cell} in {folder.name}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300)
    log = folder / "run.log"
    log.write_text(result.stdout + result.stderr)
    assert result.returncode == 0 and "rror" not in log.read_text(), log.read_text()[-2000:]
    return caparray.read_capacitances(log)


def test_one_unit_matches_the_kit_values(tmp_path, extracted_pair):
    area, perimeter = mim_values()
    unit = float(table.read()[PAIR_CELL][1]["unit"])
    hand = area * unit ** 2 + perimeter * 4 * unit
    values = simulate(tmp_path, PAIR_CELL, extracted_pair)

    # Compare each capacitor of the pair, one unit between BOT and its top plate
    for top in ("t1", "t0"):
        measured = values[f"cap_ff_bot_{top}_{PAIR_CELL}"]
        print(f"{PAIR_CELL} BOT to {top.upper()}: extracted {measured:.2f} fF, "
              f"hand {area} x {unit}^2 + {perimeter} x 4 x {unit} = {hand:.2f} fF, {100 * (measured / hand - 1):+.2f} %")
        assert measured == pytest.approx(hand, rel=0.10)


def bottom_plate(cell):
    """Return the area (um2), perimeter (um) and facing edges [(um, gap um)] of BOT's metal 3."""
    import klayout.db as db

    _, _, _, halo = metal3_values()
    layout = db.Layout()
    layout.read(str(ROOT / "build" / "gds" / f"{cell}.gds"))
    top = layout.top_cell()
    metal3 = db.Region(top.begin_shapes_rec(layout.layer(70, 20))).merged()

    # Find the metal 3 under the BOT label
    labels = []
    iterator = top.begin_shapes_rec(layout.layer(70, 5))
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text() and shape.text_string == "BOT":
            labels.append(iterator.trans() * shape.text.trans.disp)
        iterator.next()
    assert len(labels) == 1, f"{cell}: {len(labels)} BOT labels on metal 3"
    point = labels[0]
    plate = metal3.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
    assert plate.count() == 1, f"{cell}: BOT's label lies on {plate.count()} pieces of metal 3"

    # Measure the edges that face other metal 3 within the side halo
    others = metal3 - plate
    pairs = plate.separation_check(others, round(halo / layout.dbu), False, db.Metrics.Projection)
    edges = [(pair.first.length() * layout.dbu, pair.distance() * layout.dbu) for pair in pairs.each()]
    return plate.area() * layout.dbu ** 2, plate.perimeter() * layout.dbu, edges


def bottom_estimate(cell):
    """Return the hand estimate of BOT to G in fF, without and with the fringe."""
    area_cap, perimeter_cap, (side_cap, side_offset), _ = metal3_values()
    area, perimeter, edges = bottom_plate(cell)
    lateral = sum(side_cap * length / (gap + side_offset) for length, gap in edges)
    low = (area_cap * area + lateral) / 1000
    high = low + perimeter_cap * perimeter / 1000
    print(f"{cell} BOT: metal 3 of {area:.1f} um2 and {perimeter:.2f} um, {len(edges)} edges facing metal 3 on G "
          f"({', '.join(f'{length:.2f} um at {gap:.2f} um' for length, gap in edges)}); "
          f"area {area_cap * area / 1000:.2f} fF, lateral {lateral / 1000:.2f} fF, fringe {perimeter_cap * perimeter / 1000:.2f} fF")
    return low, high


def bottom_holds(measured, low, high):
    """Whether BOT to G lies within 10 % outside the estimate without and with the whole fringe.

    The neighbouring metal 3 shields part of the plate's fringe, so Magic's
    figure lies between the two.
    """
    return 0.9 * low <= measured <= 1.1 * high


def test_bottom_plate_to_ground_matches_the_kit_values(tmp_path, extracted_pair):
    low, high = bottom_estimate(PAIR_CELL)
    measured = simulate(tmp_path / "healthy", PAIR_CELL, extracted_pair)[f"cap_ff_bot_g_{PAIR_CELL}"]
    print(f"{PAIR_CELL} BOT to G: extracted {measured:.2f} fF, hand {low:.2f} to {high:.2f} fF")
    assert bottom_holds(measured, low, high)

    # Check that a doubled stray or a dummy unit on BOT fails
    unit = table.read()[PAIR_CELL][1]["unit"]
    ending = f".ends {PAIR_CELL}"
    assert ending in extracted_pair, f"no '{ending}' in the extracted netlist"
    for fault, line in [("doubled", f"Cdoubled BOT G {measured}f"),
                        ("dummy", f"Xdummy G BOT sky130_fd_pr__cap_mim_m3_1 l={unit} w={unit}")]:
        faulty = simulate(tmp_path / fault, PAIR_CELL, extracted_pair.replace(ending, f"{line}\n{ending}"))
        stray = faulty[f"cap_ff_bot_g_{PAIR_CELL}"]
        print(f"{PAIR_CELL} BOT to G with the {fault} fault: {stray:.2f} fF")
        assert not bottom_holds(stray, low, high), f"the {fault} fault passes"
