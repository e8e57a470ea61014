"""Resistor array bench tests."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from benches import resarray, resarray_deck, testing
from cells import table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "resarray"
CASE_TABLE = CASES / "table.tsv"
CONFIGURATION = ROOT / "signoff" / "crispcells.toml"
HAND_CELL = "resarray_large"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")


def run_post(folder, table=CASE_TABLE, log_case=None):
    """Run the post script as signoff does, on a case copied to run.log."""
    case = CASES / log_case if log_case is not None else None
    return testing.run_post("resarray.py", folder, ["--table", str(table)], case=case)


def post_figures(folder, log_case):
    return testing.passed_figures(run_post(folder, log_case=log_case))


def rows():
    """Return {name: spec row} of the configuration."""
    return {row["name"]: row for row in tomllib.loads(CONFIGURATION.read_text()).get("spec", [])}


def limit():
    """Return the one max that every resistor array's ratio row holds."""
    found = {row["max"] for name, row in rows().items() if name.startswith("res_ratio_")}
    assert len(found) == 1, f"the ratio rows hold {sorted(found)}"
    return found.pop()


def test_first_just_past_and_second_just_inside(tmp_path):
    found = post_figures(tmp_path, "limit_first_past.txt")
    assert found["ratio_error_pct_resarray_first"] == pytest.approx(0.5001, abs=1e-6)
    assert limit() < found["ratio_error_pct_resarray_first"] < limit() + 0.001
    assert found["ratio_error_pct_resarray_second"] == pytest.approx(0.4999, abs=1e-6)
    assert limit() - 0.001 < found["ratio_error_pct_resarray_second"] < limit()


def test_first_just_inside_and_second_just_past(tmp_path):
    found = post_figures(tmp_path, "limit_second_past.txt")
    assert found["ratio_error_pct_resarray_first"] == pytest.approx(0.4999, abs=1e-6)
    assert found["tap1_error_pct_resarray_first"] == pytest.approx(-0.4999, abs=1e-6)
    assert found["ratio_error_pct_resarray_second"] == pytest.approx(0.5001, abs=1e-6)
    assert limit() < found["ratio_error_pct_resarray_second"] < limit() + 0.001


@pytest.mark.parametrize("log_case, first, second", [
    ("order_first_tap_worse.txt", -0.3, 0.1),
    ("order_second_tap_worse.txt", 0.1, -0.3),
])
def test_worst_tap_is_picked_in_either_order(tmp_path, log_case, first, second):
    found = post_figures(tmp_path, log_case)
    assert found["tap1_error_pct_resarray_second"] == pytest.approx(first, abs=1e-6)
    assert found["tap2_error_pct_resarray_second"] == pytest.approx(second, abs=1e-6)
    assert found["ratio_error_pct_resarray_second"] == pytest.approx(0.3, abs=1e-6)


def test_total_resistance_is_the_span_over_the_current(tmp_path):
    found = post_figures(tmp_path, "limit_first_past.txt")
    assert found["total_ohm_resarray_first"] == pytest.approx(0.5 / 192e-6, rel=1e-5)
    assert found["total_ohm_resarray_second"] == pytest.approx(0.5 / 122.5e-6, rel=1e-5)


@pytest.mark.parametrize("log_case, message", [
    (None, "no ngspice output"),
    ("missing_cell.txt", "resarray_second: no value for foot_v_resarray_second"),
    ("missing_tap.txt", "resarray_second: no value for tap2_v_resarray_second"),
    ("garbled.txt", "tap1_v_resarray_first has no number: '1.O000000000e+00'"),
    ("empty_value.txt", "head_v_resarray_second has no number: ''"),
    ("nan.txt", "tap2_v_resarray_second is nan, not a positive value"),
    ("zero_current.txt", "current_ua_resarray_first is 0.0000000000e+00, not a positive value"),
    ("negative.txt", "foot_v_resarray_first is -9.0000000000e-01, not a positive value"),
    ("printed_twice.txt", "current_ua_resarray_second is printed twice"),
    ("stale.txt", "the deck's T1 lies at 0.2 of the string, the table's at 0.25; write the deck again"),
    ("head_below_foot.txt", "resarray_first: the head at 0.8 V is not above the foot at 0.9 V"),
])
def test_bad_output_fails_with_no_figure(tmp_path, log_case, message):
    result = run_post(tmp_path, log_case=log_case)
    assert result.returncode != 0
    assert message in result.stderr
    assert not testing.figures(result.stdout), f"figures printed despite the failure: {result.stdout}"


def test_missing_signoff_folder_fails():
    result = testing.run_without_folder("resarray.py")
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


@pytest.mark.parametrize("options, message", [
    ("-width 1.4 -length 0.96 -segments 5 -taps 1", "no -width of 0.35, 0.69, 1.41, 2.85, 5.73"),
    ("-width 1.41 -length 0.96 -segments 5", "no -width, -length, -segments, -taps and -dummies that can be read"),
    ("-width 1.41 -length 0.96 -segments 5 -taps 5", "needs taps in rising order from 1 to 4"),
])
def test_deck_writer_refuses_a_garbled_resistor_line(tmp_path, options, message):
    garbled = tmp_path / "table.tsv"
    garbled.write_text(f"resarray_first\tresarray\t{options}\n")
    with pytest.raises(table.TableError, match=re.escape(message)):
        resarray_deck.resarray_cells(garbled)


def test_table_without_resistor_arrays_fails(tmp_path):
    lonely = tmp_path / "table.tsv"
    lonely.write_text("switch_first\tswitch\t-kind nfet -w 4 -l 0.15\n")
    result = run_post(tmp_path, table=lonely, log_case="limit_first_past.txt")
    assert result.returncode != 0
    assert "the cell table lists no resistor array" in result.stderr


def test_deck_covers_every_resistor_array_of_the_table(tmp_path):
    deck = tmp_path / "resarray.sp"
    assert resarray_deck.main([str(deck)]) == 0
    text = deck.read_text()
    cells = {cell: options for cell, (procedure, options) in table.read().items() if procedure == "resarray"}
    print(f"deck holds {len(cells)} resistor arrays")
    assert cells
    for cell, options in cells.items():
        count = len(options["taps"].split())
        taps = " ".join(f"t{number}_{cell}" for number in range(1, count + 1))
        assert re.search(rf"^X{cell} f_{cell} {taps} h_{cell} 0 {cell}$", text, re.MULTILINE), cell
        for number in range(1, count + 1):
            assert f"print tap{number}_v_{cell}" in text and f"print tap{number}_fraction_{cell}" in text
        assert f"print current_ua_{cell}" in text
    assert "set num_threads=1" in text


def test_bench_rows_and_extraction_are_configured():
    configuration = tomllib.loads(CONFIGURATION.read_text())
    benches = {bench["name"]: bench for bench in configuration.get("bench", [])}
    assert benches["resarray"]["deck"] == "build/benches/resarray.sp"
    assert benches["resarray"]["post"] == "python3 benches/resarray.py"

    # Check a row and resistance extraction for every resistor array
    found = rows()
    parasitics = {cell["name"]: cell.get("parasitics") for cell in configuration.get("cell", [])}
    for cell in resarray_deck.resarray_cells():
        row = found.get(f"res_ratio_{cell}")
        assert row, f"no row res_ratio_{cell}"
        assert row["figure"] == f"resarray.ratio_error_pct_{cell}" and row.get("about") and row.get("unit") == "%"
        assert parasitics.get(cell) == "rc", f"{cell} is not extracted with resistance"

    # Check that make schematics writes the deck that signoff reads
    for target in ("schematics", "signoff"):
        result = subprocess.run(["make", "-n", "-B", target], cwd=ROOT, capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stderr
        assert "benches/resarray_deck.py build/benches/resarray.sp" in result.stdout, f"make {target} does not write the deck"


def kit_number(path, pattern):
    """Return the one number that a pattern finds in a kit file."""
    found = re.findall(pattern, path.read_text(), re.MULTILINE)
    assert len(found) == 1, f"{path.name}: {pattern} matches {len(found)} times"
    return float(found[0])


def hand_segment(width, length, celsius):
    """One segment's resistance in Ohm from the kit's typical res_high_po model.

    The body is the sheet resistance over the effective squares, with its
    temperature coefficients from 30 C; the head is a sheet over one
    unit of length and the effective width plus an addition.
    """
    number = r"([-0-9.]+(?:e-?[0-9]+)?)"
    parameters = MODELS / "continuous" / "parameters_res_nom.spice"
    models = MODELS / "continuous" / "models_resistors.spice"
    sheet = kit_number(parameters, r"^\.param sw_sky130_fd_pr__res_high_po_rs = \{" + number + r"\+")
    head_sheet = kit_number(models, r"^\+ rhead_ps = " + number)
    width_offset = kit_number(models, r"^\.param  rbody_dw = \{" + number + r"\+sw_polycd")
    narrow = kit_number(models, r"^\+ weff = \{w\+rbody_dw-" + number + r"\*max")
    narrow_below = kit_number(models, r"^\+ weff = \{w\+rbody_dw-[0-9.]+\*max\(" + number + r"-w")
    length_added = kit_number(models, r"^\+ leff = \{l\+" + number + r"\}")
    head_added = kit_number(models, r"^rhead r0 rb rhead_model w = \{weff\+" + number + r"\}")
    first = kit_number(models, r"^\.param   tc1sky130_fd_pr__res_generic_pobody= " + number)
    second = kit_number(models, r"^\.param   tc2sky130_fd_pr__res_generic_pobody= " + number)
    effective = width + width_offset - narrow * max(narrow_below - width, 0)
    warming = celsius - 30
    body = sheet * (length + length_added) / effective * (1 + first * warming + second * warming ** 2)
    head = head_sheet / (effective + head_added)
    print(f"kit: sheet {sheet} Ohm, head sheet {head_sheet} Ohm, width {width} um effective {effective:.4f} um; "
          f"body {body:.2f} Ohm and head {head:.2f} Ohm at {celsius} C")
    return body + head


@pytest.fixture(scope="module")
def extracted_array():
    """Extract the hand check's cell as signoff does, and return its netlist."""
    print(f"extracting {HAND_CELL}")
    result = subprocess.run(["signoff", "extract", str(CONFIGURATION.relative_to(ROOT)), HAND_CELL],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    netlist = ROOT / "build" / "extracted" / f"{HAND_CELL}.spice"
    assert netlist.is_file(), f"signoff extract wrote no {netlist}"
    return netlist.read_text()


def simulate(folder, netlist):
    """Run the bench's deck on the extracted cell with the kit's typical models at 1.8 V, and return its figures."""
    folder.mkdir(parents=True, exist_ok=True)
    lib = MODELS / "sky130.lib.spice"
    (folder / "extracted.spice").write_text(netlist)
    cells = folder / "cells.spice"
    cells.write_text(f".lib {lib} tt\n.include {folder / 'extracted.spice'}\n")
    deck = folder / "resarray.sp"
    assert resarray_deck.main([str(deck), "--cell", HAND_CELL, "--include", str(cells), "--vdd", "1.8"]) == 0
    print(f"running ngspice on {HAND_CELL} in {folder.name}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300)
    log = folder / "run.log"
    log.write_text(result.stdout + result.stderr)
    assert result.returncode == 0 and "rror" not in log.read_text(), log.read_text()[-2000:]
    array = resarray_deck.resarray_cells()[HAND_CELL]
    return resarray.cell_figures(HAND_CELL, array, resarray.read_values(log), log)


def hand_holds(measured, hand):
    """Whether the extracted total lies from 1 to 1.03 times the kit's segments alone.

    The extraction adds the jumpers' metal and Magic's own resistance of
    each head's contacts, which the kit's head already holds, so the
    figure may lie a little above the estimate but not below it.
    """
    return hand <= measured <= 1.03 * hand


def test_large_array_matches_the_kits_sheet_and_head(tmp_path, extracted_array):
    options = table.read()[HAND_CELL][1]
    width, length, segments = float(options["width"]), float(options["length"]), int(options["segments"])
    hand = segments * hand_segment(width, length, 27)
    found = simulate(tmp_path / "healthy", extracted_array)
    measured = found[f"total_ohm_{HAND_CELL}"]
    print(f"{HAND_CELL}: extracted {measured:.1f} Ohm at tt; hand {segments} segments, {hand:.1f} Ohm; "
          f"{measured / hand:.4f} times")
    assert hand_holds(measured, hand)

    # Check that segments twice or half as long fail
    for fault, scale in (("doubled", 2), ("halved", 0.5)):
        netlist = extracted_array.replace(f" l={options['length']}", f" l={length * scale:g}")
        assert netlist != extracted_array, f"the {fault} fault changed nothing"
        total = simulate(tmp_path / fault, netlist)[f"total_ohm_{HAND_CELL}"]
        print(f"{HAND_CELL} with segments {fault}: {total:.1f} Ohm")
        assert not hand_holds(total, hand), f"the {fault} fault passes"
