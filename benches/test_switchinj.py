"""Switch charge injection bench tests."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from benches import switchinj, switchinj_deck, testing
from cells import table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "switchinj"
CASE_TABLE = CASES / "table.tsv"
CONFIGURATION = ROOT / "signoff" / "crispcells.toml"
HAND_CELL = "switch_corner_long_bare"


def run_post(folder, table=CASE_TABLE, log_case=None):
    """Run the post script as signoff does, on a case copied to run.log."""
    case = CASES / log_case if log_case is not None else None
    return testing.run_post("switchinj.py", folder, ["--table", str(table)], case=case)


def post_figures(folder, log_case):
    return testing.passed_figures(run_post(folder, log_case=log_case))


def rows():
    """Return {name: spec row} of the configuration."""
    return {row["name"]: row for row in tomllib.loads(CONFIGURATION.read_text()).get("spec", [])}


def limit(kind):
    """Return the one max of the injection row of a kind's medium cell."""
    row = rows()[f"switch_inj_switch_{kind}_medium"]
    assert set(row) & {"min", "max"} == {"max"}, f"the {kind} row is not a lone max"
    return row["max"]


def test_first_just_past_and_second_just_inside(tmp_path):
    found = post_figures(tmp_path, "limit_first_past.txt")

    # Check the nfet cell just past its limit and the CMOS cell just inside its own
    assert found["ratio_switch_first"] == pytest.approx(0.4803 / 3, rel=1e-5)
    assert limit("nfet") < found["ratio_switch_first"] < limit("nfet") + 0.001
    assert found["ratio_switch_second"] == pytest.approx(0.3599, rel=1e-5)
    assert limit("cmos") - 0.001 < found["ratio_switch_second"] < limit("cmos")


def test_first_just_inside_and_second_just_past(tmp_path):
    found = post_figures(tmp_path, "limit_second_past.txt")
    assert found["ratio_switch_first"] == pytest.approx(0.4797 / 3, rel=1e-5)
    assert limit("nfet") - 0.001 < found["ratio_switch_first"] < limit("nfet")
    assert found["ratio_switch_second"] == pytest.approx(0.3601, rel=1e-5)
    assert limit("cmos") < found["ratio_switch_second"] < limit("cmos") + 0.001


def test_either_sign_gives_the_same_ratio(tmp_path):
    """Dummies that overshoot leave charge of the other sign, which counts as much."""
    found = post_figures(tmp_path, "signs.txt")
    assert found["ratio_switch_first"] == pytest.approx(0.3 / 2, rel=1e-6)
    assert found["ratio_switch_second"] == pytest.approx(0.5 / 2, rel=1e-6)


def test_more_charge_with_dummies_gives_a_ratio_above_one(tmp_path):
    """Dummies on the wrong phase double the charge, which must not read as a small ratio."""
    found = post_figures(tmp_path, "larger_with_dummies.txt")
    assert found["ratio_switch_first"] == pytest.approx(2.0, rel=1e-6)
    assert found["ratio_switch_second"] == pytest.approx(0.25, rel=1e-6)
    assert found["ratio_switch_first"] > limit("nfet")


@pytest.mark.parametrize("log_case, message", [
    (None, "no ngspice output"),
    ("missing_cell.txt", "switch_second_bare: no value for charge_fc_switch_second_bare"),
    ("missing_ron.txt", "switch_first: no value for ron_ohm_switch_first"),
    ("garbled.txt", "charge_fc_switch_first_bare has no number: '-2.9O40000e+00'"),
    ("empty_value.txt", "charge_fc_switch_second has no number: ''"),
    ("nan.txt", "charge_fc_switch_first is nan, not a finite number"),
    ("negative_ron.txt", "ron_ohm_switch_second is -1.95000000e+03, not a positive resistance"),
    ("zero_ron.txt", "ron_ohm_switch_first_bare is 0.00000000e+00, not a positive resistance"),
    ("printed_twice.txt", "charge_fc_switch_first is printed twice"),
    ("zero_bare.txt", "switch_second_bare injects no charge"),
])
def test_bad_output_fails_with_no_figure(tmp_path, log_case, message):
    result = run_post(tmp_path, log_case=log_case)
    assert result.returncode != 0
    assert message in result.stderr
    assert not testing.figures(result.stdout), f"figures printed despite the failure: {result.stdout}"


def test_missing_signoff_folder_fails():
    result = testing.run_without_folder("switchinj.py")
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_table_without_twins_fails(tmp_path):
    lonely = tmp_path / "table.tsv"
    lonely.write_text("switch_first\tswitch\t-kind nfet -w 4 -l 0.15\n")
    result = run_post(tmp_path, table=lonely, log_case="signs.txt")
    assert result.returncode != 0
    assert "no switch cell has a twin with -dummies 0" in result.stderr


@pytest.mark.parametrize("options, message", [
    ("-kind nmos -w 4 -l 0.15", "-kind nmos is neither nfet nor cmos"),
    ("-w 4 -l 0.15", "-kind (none) is neither nfet nor cmos"),
    ("-kind nfet -w 4 -l 0.15 -dummies 2", "-dummies 2 is neither 0 nor 1"),
])
def test_deck_writer_refuses_a_garbled_switch_line(tmp_path, options, message):
    garbled = tmp_path / "table.tsv"
    garbled.write_text(f"switch_first\tswitch\t{options}\n")
    with pytest.raises(table.TableError, match=re.escape(message)):
        switchinj_deck.switch_cells(garbled)


def test_deck_covers_every_switch_cell_of_the_table(tmp_path):
    deck = tmp_path / "switchinj.sp"
    assert switchinj_deck.main([str(deck)]) == 0
    text = deck.read_text()
    cells = [cell for cell, (procedure, _) in table.read().items() if procedure == "switch"]
    print(f"deck holds {len(cells)} switch cells")
    for cell in cells:
        assert re.search(rf"^Xinj_{cell} level_(nfet|cmos) b_{cell} clk vdd 0 {cell}$", text, re.MULTILINE), cell
        assert f"print charge_fc_{cell}" in text and f"print ron_ohm_{cell}" in text
    assert "set num_threads=1" in text


def test_twins_pair_each_bare_cell_with_its_own():
    pairs = switchinj_deck.twins(switchinj_deck.switch_cells(CASE_TABLE))
    assert pairs == {"switch_first": "switch_first_bare", "switch_second": "switch_second_bare"}


def test_bench_and_rows_are_configured():
    configuration = tomllib.loads(CONFIGURATION.read_text())
    benches = {bench["name"]: bench for bench in configuration.get("bench", [])}
    assert benches["switchinj"]["deck"] == "build/benches/switchinj.sp"
    assert benches["switchinj"]["post"] == "python3 benches/switchinj.py"

    # Check a row for every switch cell with a twin without dummies
    found = rows()
    for cell in switchinj_deck.twins(switchinj_deck.switch_cells()):
        row = found.get(f"switch_inj_{cell}")
        assert row, f"no row switch_inj_{cell}"
        assert row["figure"] == f"switchinj.ratio_{cell}" and row.get("about")

    # Check that make schematics writes the deck that signoff reads
    for target in ("schematics", "signoff"):
        result = subprocess.run(["make", "-n", "-B", target], cwd=ROOT, capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stderr
        assert "benches/switchinj_deck.py build/benches/switchinj.sp" in result.stdout, f"make {target} does not write the deck"


def model_file(device, corner):
    """Return the kit's model card file of a device at a corner, which must exist."""
    path = Path(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_pr", "spice",
                f"sky130_fd_pr__{device}__{corner}.pm3.spice")
    assert path.is_file(), f"no model card {path}"
    return path


def oxide_capacitance():
    """Return Cox in fF/um2 from toxe and epsrox of the kit's nfet_01v8 model card at tt."""
    text = model_file("nfet_01v8", "tt").read_text()
    number = r"([0-9.]+(?:[eE][+-]?[0-9]+)?)"
    toxe = re.search(r"^\+\s*toxe\s*=\s*\{?\s*" + number, text, re.MULTILINE)
    epsrox = re.search(r"^\+\s*epsrox\s*=\s*" + number, text, re.MULTILINE)
    assert toxe and epsrox, "no toxe or epsrox in the nfet_01v8 model card"
    return float(epsrox.group(1)) * 8.854e-12 / float(toxe.group(1)) * 1e3


def threshold(folder, w, l, source, gate):
    """Return the kit device's vth from a .op at the bench's point, with B at A's level."""
    folder.mkdir(parents=True, exist_ok=True)
    lib = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    deck = folder / "vth.sp"
    deck.write_text("\n".join([
        "Threshold of the hand check's device",
        f".lib {lib} tt",
        f"Vsource a 0 {source}",
        f"Vgate g 0 {gate}",
        f"Xdevice a g a 0 sky130_fd_pr__nfet_01v8 w={w} l={l}",
        ".control", "set num_threads=1", "op",
        "print @m.xdevice.msky130_fd_pr__nfet_01v8[vth]", ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    match = re.search(r"\[vth\]\s*=\s*(\S+)", result.stdout)
    assert match, result.stdout[-2000:] + result.stderr[-2000:]
    return float(match.group(1))


@pytest.fixture(scope="module")
def extracted_switch():
    """Extract the long bare switch as signoff does, and return its netlist."""
    print(f"extracting {HAND_CELL}")
    result = subprocess.run(["signoff", "extract", str(CONFIGURATION.relative_to(ROOT)), HAND_CELL],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    netlist = ROOT / "build" / "extracted" / f"{HAND_CELL}.spice"
    assert netlist.is_file(), f"signoff extract wrote no {netlist}"
    return netlist.read_text()


def simulate(folder, netlist):
    """Run the bench's deck on the extracted cell with the kit's typical models at 1.8 V."""
    folder.mkdir(parents=True, exist_ok=True)
    lib = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    (folder / "extracted.spice").write_text(netlist)
    cells = folder / "cells.spice"
    cells.write_text(f".lib {lib} tt\n.include {folder / 'extracted.spice'}\n")
    deck = folder / "switchinj.sp"
    assert switchinj_deck.main([str(deck), "--cell", HAND_CELL, "--include", str(cells), "--vdd", "1.8"]) == 0
    print(f"running ngspice on {HAND_CELL} in {folder.name}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300)
    log = folder / "run.log"
    log.write_text(result.stdout + result.stderr)
    assert result.returncode == 0 and "rror" not in log.read_text(), log.read_text()[-2000:]
    return switchinj.read_figures(log)[f"charge_fc_{HAND_CELL}"]


def hand_holds(measured, hand):
    """Whether the charge lies from 0.9 to 1.5 times half the channel charge.

    The switch also couples CLK's whole swing to B through its overlap
    and the wiring, which adds to the channel's half, so the figure may
    lie above the estimate but not far below it.
    """
    return 0.9 * hand <= -measured <= 1.5 * hand


def test_long_switch_matches_half_its_channel_charge(tmp_path, extracted_switch):
    options = table.read()[HAND_CELL][1]
    w, l, vdd = float(options["w"]), float(options["l"]), 1.8
    level = vdd / 3
    cox = oxide_capacitance()
    vth = threshold(tmp_path / "op", w, l, level, vdd)
    hand = w * l * cox * (vdd - level - vth) / 2
    measured = simulate(tmp_path / "healthy", extracted_switch)
    print(f"{HAND_CELL}: extracted {measured:.3f} fC at tt; hand {w} x {l} um x {cox:.3f} fF/um2 x "
          f"({vdd - level:.3f} - {vth:.4f} V) / 2 = {hand:.3f} fC, {-measured / hand:.3f} times")
    assert hand_holds(measured, hand)

    # Check that a switch of twice or half the width fails
    switch = re.search(r"^X\S+ (A CLK B|B CLK A) VSS sky130_fd_pr__nfet_01v8 .*$", extracted_switch, re.MULTILINE)
    assert switch, "no switch device in the extracted netlist"
    line = switch.group(0)
    for fault, netlist in [("doubled", extracted_switch.replace(line, f"{line}\n{line.replace('X', 'Xtwin', 1)}")),
                           ("halved", extracted_switch.replace(line, line.replace(f"w={options['w']}", f"w={w / 2:g}")))]:
        assert netlist != extracted_switch, f"the {fault} fault changed nothing"
        charge = simulate(tmp_path / fault, netlist)
        print(f"{HAND_CELL} with the switch {fault}: {charge:.3f} fC")
        assert not hand_holds(charge, hand), f"the {fault} fault passes"
