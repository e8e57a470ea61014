"""pnp array bench tests."""

import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from benches import pnparray, pnparray_deck, testing
from cells import table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pnparray"
CASE_TABLE = CASES / "table.tsv"
CONFIGURATION = ROOT / "signoff" / "crispcells.toml"
HAND_CELL = "pnparray_medium"

# Boltzmann's constant and the electron charge, exact in SI since 2019
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def run_post(folder, log_case=None, temperature="27", table_path=CASE_TABLE):
    """Run the post script as signoff does, on a case copied to run.log, at a corner's temperature in C."""
    case = CASES / log_case if log_case is not None else None
    return testing.run_post("pnparray.py", folder, ["--table", str(table_path)], case=case, temperature=temperature)


def post_figures(folder, log_case):
    return testing.passed_figures(run_post(folder, log_case))


def rows():
    """Return {name: spec row} of the configuration."""
    return {row["name"]: row for row in tomllib.loads(CONFIGURATION.read_text()).get("spec", [])}


def limit():
    """The one max of every pnp array row, which must be the same for all."""
    found = {row["max"] for name, row in rows().items() if name.startswith("pnp_dvbe_") and set(row) & {"min", "max"} == {"max"}}
    assert len(found) == 1, f"the pnp array rows have maxima {found}"
    return found.pop()


def test_first_just_past_and_second_just_inside(tmp_path):
    found = post_figures(tmp_path, "limit_first_past.txt")

    # Check the first cell just above its limit and the second just below on the other side
    assert found["error_signed_pct_pnp_first"] == pytest.approx(5.001, abs=1e-6)
    assert limit() < found["error_pct_pnp_first"] < limit() + 0.01
    assert found["error_signed_pct_pnp_second"] == pytest.approx(-4.999, abs=1e-6)
    assert limit() - 0.01 < found["error_pct_pnp_second"] < limit()


def test_first_just_inside_and_second_just_past(tmp_path):
    found = post_figures(tmp_path, "limit_second_past.txt")
    assert found["error_signed_pct_pnp_first"] == pytest.approx(4.999, abs=1e-6)
    assert limit() - 0.01 < found["error_pct_pnp_first"] < limit()
    assert found["error_signed_pct_pnp_second"] == pytest.approx(-5.001, abs=1e-6)
    assert limit() < found["error_pct_pnp_second"] < limit() + 0.01


@pytest.mark.parametrize("log_case, worst", [("worst_first.txt", "pnp_first"), ("worst_second.txt", "pnp_second")])
def test_worst_cell_in_either_order(tmp_path, log_case, worst):
    """The larger error wins whichever cell has it, and a negative one counts by its size."""
    result = run_post(tmp_path, log_case)
    assert result.returncode == 0, result.stderr
    found = testing.figures(result.stdout)
    assert found["error_pct_worst"] == pytest.approx(3.0, abs=1e-6)
    assert f"pnparray: worst {worst}" in result.stderr


def test_figures_of_a_cell(tmp_path):
    found = post_figures(tmp_path, "worst_second.txt")
    hand = 1000 * BOLTZMANN / CHARGE * 300.15 * math.log(8)
    assert found["hand_mv_pnp_first"] == pytest.approx(hand, rel=1e-6)
    assert found["dvbe_mv_pnp_first"] == pytest.approx(hand * 1.01, rel=1e-6)
    assert found["error_pct_pnp_second"] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("celsius, millivolts", [(27, 53.7846), (85, 64.1778), (-50, 39.9868)])
def test_hand_figure_at_each_corner(celsius, millivolts):
    """A temperature taken in K for C, or the other way round, misses these by a factor of ten or more."""
    assert pnparray.hand_mv(celsius, 8) == pytest.approx(millivolts, abs=1e-4)
    assert pnparray.hand_mv(celsius, 8) == pytest.approx(1000 * BOLTZMANN / CHARGE * (celsius + 273.15) * math.log(8), rel=1e-6)


def test_corner_in_kelvin_fails(tmp_path):
    """A corner's temperature given in K disagrees with the deck's, which ngspice keeps in C."""
    result = run_post(tmp_path, "worst_first.txt", temperature="300.15")
    assert result.returncode != 0
    assert "the deck ran at 27 C where the corner gives 300.15 C" in result.stderr
    assert not testing.figures(result.stdout)


@pytest.mark.parametrize("temperature, message", [
    (None, "SIGNOFF_TEMP is not set and no --temp was given"),
    ("hot", "the corner's temperature 'hot' is no number"),
    ("-300", "the corner's temperature -300 C is not above absolute zero"),
    ("85", "the deck ran at 27 C where the corner gives 85 C"),
])
def test_bad_corner_temperature_fails(tmp_path, temperature, message):
    result = run_post(tmp_path, "worst_first.txt", temperature=temperature)
    assert result.returncode != 0
    assert message in result.stderr
    assert not testing.figures(result.stdout)


@pytest.mark.parametrize("log_case, message", [
    (None, "no ngspice output"),
    ("missing_cell.txt", "pnp_second: no value for dvbe_mv_pnp_second"),
    ("garbled.txt", "veb8_mv_pnp_first has no number: '7O0.000000e+00'"),
    ("empty_value.txt", "dvbe_mv_pnp_second has no number: ''"),
    ("nan.txt", "dvbe_mv_pnp_first is nan, not a finite number"),
    ("negative_veb.txt", "veb1_mv_pnp_second is -7.543000000e+02, not a forward-biased junction"),
    ("printed_twice.txt", "dvbe_mv_pnp_first is printed twice"),
    ("no_temperature.txt", "no value for temp_c"),
    ("difference_off.txt", "pnp_first: dvbe_mv 51 is not veb1_mv"),
])
def test_bad_output_fails_with_no_figure(tmp_path, log_case, message):
    result = run_post(tmp_path, log_case)
    assert result.returncode != 0
    assert message in result.stderr
    assert not testing.figures(result.stdout), f"figures printed despite the failure: {result.stdout}"


def test_missing_signoff_folder_fails():
    result = testing.run_without_folder("pnparray.py")
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


@pytest.mark.parametrize("options, message", [
    ("-device pnp_05v5_W1p00L1p00", "-device pnp_05v5_W1p00L1p00 is none of"),
    ("-dummy_ring 2", "-device (none) is none of"),
    ("-device pnp_05v5_W3p40L3p40 -ratio 24", "-ratio 24 is not 8"),
])
def test_deck_writer_refuses_a_garbled_line(tmp_path, options, message):
    garbled = tmp_path / "table.tsv"
    garbled.write_text(f"pnp_first\tpnparray\t{options}\n")
    with pytest.raises(table.TableError, match=re.escape(message)):
        pnparray_deck.pnparray_cells(garbled)


def test_table_without_pnp_array_fails(tmp_path):
    other = tmp_path / "table.tsv"
    other.write_text("switch_first\tswitch\t-kind nfet -w 4 -l 0.15\n")
    result = run_post(tmp_path, "worst_first.txt", table_path=other)
    assert result.returncode != 0
    assert "lists no pnparray cell" in result.stderr


def test_deck_covers_every_pnp_array_cell_of_the_table(tmp_path):
    deck = tmp_path / "pnparray.sp"
    assert pnparray_deck.main([str(deck)]) == 0
    text = deck.read_text()
    cells = [cell for cell, (procedure, _) in table.read().items() if procedure == "pnparray"]
    print(f"deck holds {len(cells)} pnp array cells")
    assert cells
    currents = {"pnp_05v5_W3p40L3p40": "5e-06", "pnp_05v5_W0p68L0p68": "2e-07"}
    for cell in cells:
        assert re.search(rf"^X{cell} e1_{cell} e8_{cell} 0 0 {cell}$", text, re.MULTILINE), cell
        current = currents[table.read()[cell][1]["device"]]
        for emitter in ("e1", "e8"):
            assert f"I{emitter}_{cell} 0 {emitter}_{cell} dc {current}\n" in text
        assert f"print dvbe_mv_{cell}" in text
    assert "set num_threads=1" in text and "print temp_c" in text


def test_bench_and_rows_are_configured():
    configuration = tomllib.loads(CONFIGURATION.read_text())
    benches = {bench["name"]: bench for bench in configuration.get("bench", [])}
    assert benches["pnparray"]["deck"] == "build/benches/pnparray.sp"
    assert benches["pnparray"]["post"] == "python3 benches/pnparray.py"

    # Check a row for every pnp array cell, and every cell in the library
    found = rows()
    for cell in pnparray_deck.pnparray_cells():
        row = found.get(f"pnp_dvbe_{cell}")
        assert row, f"no row pnp_dvbe_{cell}"
        assert row["figure"] == f"pnparray.error_pct_{cell}" and row["max"] == 5.0 and row.get("about")
        assert cell in configuration["library"]["cells"]

    # Check that make schematics writes the deck that signoff reads
    for target in ("schematics", "signoff"):
        result = subprocess.run(["make", "-n", "-B", target], cwd=ROOT, capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stderr
        assert "benches/pnparray_deck.py build/benches/pnparray.sp" in result.stdout, f"make {target} does not write the deck"


def test_deck_runs_on_the_schematic_at_each_corner(tmp_path):
    """The deck in ngspice with the kit's models, at each corner's temperature, as signoff runs it."""
    schematic = ROOT / "build" / "schematic" / f"{HAND_CELL}.spice"
    assert schematic.is_file(), f"write {schematic} first (make schematics)"
    lib = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    limits = ROOT / tomllib.loads(CONFIGURATION.read_text())["include"]
    for corner in tomllib.loads(limits.read_text())["corner"]:
        folder = tmp_path / corner["name"]
        folder.mkdir()
        cells = folder / "cells.spice"
        cells.write_text(f".lib {lib} {corner['process']}\n.temp {corner['temp']}\n.include {schematic}\n")
        deck = folder / "pnparray.sp"
        assert pnparray_deck.main([str(deck), "--cell", HAND_CELL, "--include", str(cells)]) == 0
        print(f"running ngspice on {HAND_CELL} at {corner['name']}")
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300)
        log = folder / "run.log"
        log.write_text(result.stdout + result.stderr)
        assert result.returncode == 0 and "rror" not in log.read_text(), log.read_text()[-2000:]

        # Read it as signoff would, against the corner's own temperature
        values = pnparray.read_values(log)
        celsius = pnparray.deck_temperature(values, corner["temp"], log)
        found = pnparray.cell_figures(HAND_CELL, pnparray_deck.Array("pnp_05v5_W3p40L3p40", 8), values, celsius, log)
        print(f"{HAND_CELL} at {corner['name']}: {found['dvbe_mv']:.3f} mV against {found['hand_mv']:.3f} mV, "
              f"{found['error_signed_pct']:+.2f} %")
        assert found["error_pct"] < limit()
