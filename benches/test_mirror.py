"""Current mirror bench tests."""

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from benches import mirror, mirror_deck, mirrorcap, testing
from cells import table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mirror"
CASE_TABLE = CASES / "table.tsv"
STAND_IN = CASES / "standin.spice"
CAPACITORS = CASES / "capacitors.spice"
CONFIGURATION = ROOT / "signoff" / "crispcells.toml"
COMPARED_CELL = "mirror_nfet_medium"


def run_post(folder, table=CASE_TABLE, log_case=None):
    """Run the post script as signoff does, on a case copied to run.log."""
    case = CASES / log_case if log_case is not None else None
    return testing.run_post("mirror.py", folder, ["--table", str(table)], case=case)


def post_figures(folder, log_case):
    return testing.passed_figures(run_post(folder, log_case=log_case))


def rows():
    """Return {name: spec row} of the configuration."""
    return {row["name"]: row for row in tomllib.loads(CONFIGURATION.read_text()).get("spec", [])}


def limit(prefix, bound):
    """Return the one bound of the rows whose names begin with prefix."""
    values = {row[bound] for name, row in rows().items() if name.startswith(prefix)}
    assert len(values) == 1, f"{prefix} rows have {bound} {values}"
    return values.pop()


def test_ratio_error_just_past_and_just_inside_the_limit(tmp_path):
    found = post_figures(tmp_path, "limit.txt")
    bound = limit("mirror_ratio_", "max")

    # Check a high output just past the limit, a low one just inside and a low one just past
    assert found["ratio_error_signed_pct_mirror_nfet_small"] == pytest.approx(0.505, rel=1e-6)
    assert found["ratio_error_signed_pct_mirror_pfet_medium"] == pytest.approx(-0.495, rel=1e-6)
    assert found["ratio_error_signed_pct_mirror_corner_unity"] == pytest.approx(-0.505, rel=1e-6)
    assert bound < found["ratio_error_pct_mirror_nfet_small"] < bound + 0.01
    assert bound - 0.01 < found["ratio_error_pct_mirror_pfet_medium"] < bound
    assert bound < found["ratio_error_pct_mirror_corner_unity"] < bound + 0.01


def test_margin_just_past_and_just_inside_the_limit(tmp_path):
    found = post_figures(tmp_path, "limit.txt")
    bound = limit("mirror_margin_", "min")

    # Check the mirror device just past and just inside, and the cascode just past
    assert found["margin_mirror_mv_mirror_nfet_small"] == pytest.approx(49.9, rel=1e-6)
    assert found["margin_mirror_mv_mirror_pfet_medium"] == pytest.approx(50.1, rel=1e-6)
    assert found["margin_cascode_mv_mirror_corner_unity"] == pytest.approx(49.9, rel=1e-6)
    assert bound - 0.2 < found["margin_mv_mirror_nfet_small"] < bound
    assert bound < found["margin_mv_mirror_pfet_medium"] < bound + 0.2
    assert bound - 0.2 < found["margin_mv_mirror_corner_unity"] < bound


def test_the_worse_branch_and_device_are_picked_in_either_order(tmp_path):
    found = post_figures(tmp_path, "order.txt")

    # Check the lowest of X and Y1 to YN for the mirror devices, and the highest for the cascodes: X lowest and Y3
    # highest in one cell, Y2 lowest and X highest in the other
    assert found["margin_mirror_mv_mirror_nfet_small"] == pytest.approx(1000 * (0.28 - 0.13), rel=1e-6)
    assert found["margin_cascode_mv_mirror_nfet_small"] == pytest.approx(1000 * (0.76 - 0.32 - 0.1), rel=1e-6)
    assert found["margin_mirror_mv_mirror_pfet_medium"] == pytest.approx(1000 * (0.28 - 0.12), rel=1e-6)
    assert found["margin_cascode_mv_mirror_pfet_medium"] == pytest.approx(1000 * (1.08 - 0.32 - 0.09), rel=1e-6)

    # Check a worse mirror device in one cell and a worse cascode in another
    assert found["margin_mv_mirror_nfet_small"] == pytest.approx(150, rel=1e-6)
    assert found["margin_mirror_mv_mirror_corner_unity"] == pytest.approx(200, rel=1e-6)
    assert found["margin_mv_mirror_corner_unity"] == pytest.approx(1000 * (0.75 - 0.3 - 0.35), rel=1e-6)


def test_an_operating_point_beyond_the_supply_gives_nan(tmp_path):
    result = run_post(tmp_path, log_case="outside.txt")
    assert result.returncode == 0, result.stderr
    assert "mirror_corner_unity: vin_v = 2.5 from the rail, beyond the supply of 1.8 V" in result.stderr
    assert "mirror_pfet_medium: vy3_v = 1.8 from the rail, beyond the supply of 1.8 V" in result.stderr
    assert "mirror_nfet_small" not in result.stderr
    found = testing.figures(result.stdout)
    for cell in ("mirror_corner_unity", "mirror_pfet_medium"):
        for name in ("ratio_error_pct", "ratio_error_signed_pct", "margin_mv"):
            assert found[f"{name}_{cell}"] != found[f"{name}_{cell}"], f"{name} of {cell} is not nan"

    # Check that a unit's node just inside the supply still gives figures
    assert found["ratio_error_pct_mirror_nfet_small"] == 0


@pytest.mark.parametrize("log_case, message", [
    (None, "no ngspice output"),
    ("missing_cell.txt", "mirror_corner_unity: no value for iref_ua_mirror_corner_unity"),
    ("missing_figure.txt", "mirror_pfet_medium: no value for vy4_v_mirror_pfet_medium"),
    ("no_supply.txt", "no value for supply_v"),
    ("garbled.txt", "iout_ua_mirror_nfet_small has no number: '3.2OOOOOOOOOe+01'"),
    ("empty_value.txt", "vx_v_mirror_corner_unity has no number: ''"),
    ("garbled_node.txt", "vy3_v_mirror_nfet_small has no number: '3.0OOOOOOOOOe-01'"),
    ("negative.txt", "vdsat_mirror_v_mirror_pfet_medium is -1.2000000000e-01, not a positive"),
    ("zero.txt", "iout_ua_mirror_corner_unity is 0.0000000000e+00, not a positive"),
    ("nan.txt", "gm_id_mirror_nfet_small is nan, not a positive"),
    ("printed_twice.txt", "vin_v_mirror_pfet_medium is printed twice"),
    ("stale.txt", "mirror_nfet_small: the deck fed 8.1 uA, the table gives 8 uA"),
])
def test_bad_output_fails_with_no_figure(tmp_path, log_case, message):
    result = run_post(tmp_path, log_case=log_case)
    assert result.returncode != 0
    assert message in result.stderr
    assert not testing.figures(result.stdout), f"figures printed despite the failure: {result.stdout}"


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"(?m)^mirror_\w+\tmirror\t.*\n", "", text), "the cell table lists no mirror cell"),
    (lambda text: text.replace("-device pfet_01v8 ", "-device pfet_g5v0d10v5 "), "no bias for device pfet_g5v0d10v5"),
    (lambda text: text.replace("-ratio 4 -cascode_l 0.5 -fingers 2\nmirror_pfet", "-ratio 4.5 -cascode_l 0.5 -fingers 2\nmirror_pfet"),
     "mirror_nfet_small: -ratio 4.5 is not a whole number"),
    (lambda text: text.replace("-w 1 -l 0.5 -ratio 1", "-w 0 -l 0.5 -ratio 1"), "mirror_corner_unity: -w 0 is not positive"),
    (lambda text: text.replace("-w 2 -l 1 -ratio 4 -cascode_l 0.5", "-w 2 -l 1 -ratio 4"), "mirror_pfet_medium: no -cascode_l"),
    (lambda text: text.replace("-l 0.5 -ratio 4", "-l 0.5u -ratio 4"), "mirror_nfet_small: -l 0.5u is not a number"),
])
def test_bad_table_fails_with_no_figure(tmp_path, edit, message):
    edited = tmp_path / "table.tsv"
    edited.write_text(edit(CASE_TABLE.read_text()))
    result = run_post(tmp_path, table=edited, log_case="order.txt")
    assert result.returncode != 0
    assert message in result.stderr
    assert not testing.figures(result.stdout)


def test_missing_signoff_folder_fails():
    result = testing.run_without_folder("mirror.py")
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert not testing.figures(result.stdout)


def test_reference_current_follows_the_longer_device():
    cells = mirror_deck.mirror_cells(CASE_TABLE)

    # Check 2 uA a square of the nfet, 0.5 uA of the pfet, and the cascode's squares where it is longer
    assert cells["mirror_nfet_small"].reference_current == pytest.approx(2e-6 * 2 * 1 / 0.5)
    assert cells["mirror_pfet_medium"].reference_current == pytest.approx(0.5e-6 * 2 * 2 / 1)
    assert cells["mirror_corner_unity"].reference_current == pytest.approx(2e-6 * 1 * 1 / 1)


def deck_cell(text, cell, unit):
    """Check one cell's lines in a deck: its ports, its feed, its held output and its printed figures."""
    name = cell.lower()
    rail = "0" if unit.kind == "nfet" else "vdd"
    current = f"{unit.reference_current:.4g}"
    assert re.search(rf"^X{name} in_{name} out_{name} vc_{name} {rail} {rail} {cell}$", text, re.MULTILINE), cell

    # Check I_ref from the supply side and OUT held at V(IN) through its sense source
    if unit.kind == "nfet":
        assert f"\nIref_{name} vdd feed_{name} dc {current}\n" in text, cell
        assert f"\nVout_{name} hold_{name} out_{name} dc 0\n" in text, cell
    else:
        assert f"\nIref_{name} feed_{name} 0 dc {current}\n" in text, cell
        assert f"\nVout_{name} out_{name} hold_{name} dc 0\n" in text, cell
    assert f"\nEhold_{name} hold_{name} 0 in_{name} 0 1\n" in text, cell

    # Check the bias copy and the replica, one kit finger each, and every printed figure
    for role, count in (("bias", unit.fingers), ("replica", 2 * unit.fingers)):
        fingers = re.findall(rf"^X{role}_{name}_\w+ .* sky130_fd_pr__{unit.device} w=\S+ l=\S+$", text, re.MULTILINE)
        assert len(fingers) == count, f"{cell}: {len(fingers)} {role} fingers"
    for raw in mirror.RAW + mirror.output_levels(unit):
        assert len(re.findall(rf"^print {raw}_{name}$", text, re.MULTILINE)) == 1, f"{cell}: {raw}"


def test_deck_covers_every_mirror_cell_of_the_table(tmp_path):
    cells = mirror_deck.mirror_cells()
    print(f"mirror cells of the table: {', '.join(cells)}")
    deck = tmp_path / "mirror.sp"
    assert mirror_deck.main([str(deck)]) == 0
    text = deck.read_text()
    assert "set num_threads=1" in text
    assert re.search(r"^print supply_v$", text, re.MULTILINE)
    for cell, unit in cells.items():
        deck_cell(text, cell, unit)


def test_deck_writer_refuses_a_table_without_mirrors(tmp_path):
    table_path = tmp_path / "table.tsv"
    table_path.write_text("pair_only\tpair\t-device nfet_01v8 -w 2 -l 1 -fingers 4\n")
    assert mirror_deck.main([str(tmp_path / "mirror.sp"), "--table", str(table_path)]) == 1
    assert not (tmp_path / "mirror.sp").exists()


def kit_library():
    """Return the kit's combined model library, which must exist."""
    path = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    assert path.is_file(), f"no kit file {path}"
    return path


def library_lines(cells):
    """A table of some cells of the library's table."""
    lines = [line for line in table.TABLE.read_text().splitlines() if line.split("\t")[0] in cells]
    assert len(lines) == len(cells), f"the table lacks one of {', '.join(cells)}"
    return "".join(line + "\n" for line in lines)


def simulate(folder, netlist, table_path):
    """Run the deck with the kit's typical models on a netlist, as signoff would, and return the raw and posted figures."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    included = folder / "cells.spice"
    included.write_text(f".lib {kit_library()} tt\n.temp 27\n.include {netlist}\n")
    deck = folder / "mirror.sp"
    assert mirror_deck.main([str(deck), "--table", str(table_path), "--include", str(included), "--vdd", "1.8"]) == 0
    print(f"running ngspice on {deck} with {netlist.name}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600)
    log = folder / "run.log"
    log.write_text(result.stdout + result.stderr)
    assert result.returncode == 0 and not mirrorcap.ERROR.search(log.read_text()), log.read_text()[-2000:]
    post = subprocess.run([sys.executable, "benches/mirror.py", "--table", str(table_path), "--log", str(log)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert post.returncode == 0, post.stderr
    return mirror.read_values(log), testing.figures(post.stdout)


def test_stand_in_cells_sit_where_the_bias_puts_them(tmp_path):
    raw, found = simulate(tmp_path, STAND_IN, CASE_TABLE)
    for cell in mirror_deck.mirror_cells(CASE_TABLE):
        print(f"{cell}: ratio error {found[f'ratio_error_signed_pct_{cell}']:+.2e} %, V(IN) {raw[f'vin_v_{cell}']:.3f} V, "
              f"X {raw[f'vx_v_{cell}']:.3f} V, margin {found[f'margin_mv_{cell}']:.0f} mV, gm/ID {raw[f'gm_id_{cell}']:.1f}")

        # Check equal branches, every unit's node at the level, both devices saturated and the density's gm/ID
        assert found[f"ratio_error_pct_{cell}"] < 1e-6
        assert raw[f"vx_v_{cell}"] == pytest.approx(mirror_deck.LEVEL, abs=0.01)
        for level in mirror.output_levels(mirror_deck.mirror_cells(CASE_TABLE)[cell]):
            assert raw[f"{level}_{cell}"] == pytest.approx(raw[f"vx_v_{cell}"], abs=1e-4), level
        assert found[f"margin_mv_{cell}"] > 50
        assert 11 < raw[f"gm_id_{cell}"] < 16


def test_wider_output_fingers_give_the_hand_ratio_error(tmp_path):
    table_path = tmp_path / "table.tsv"
    table_path.write_text("mirror_nfet_wider\tmirror\t-device nfet_01v8 -w 5 -l 0.5 -ratio 4 -cascode_l 0.5 -fingers 2\n")
    _, found = simulate(tmp_path / "run", STAND_IN, table_path)

    # Every output mirror finger is 1 % wider, which in saturation gives 1 % more current
    error = found["ratio_error_signed_pct_mirror_nfet_wider"]
    print(f"mirror_nfet_wider: ratio error {error:+.4f} %, hand +1 %")
    assert error == pytest.approx(1.0, abs=0.2)


def extract(cell):
    """Extract one cell as signoff does, and return its netlist's path."""
    print(f"extracting {cell}")
    result = subprocess.run(["signoff", "extract", str(CONFIGURATION.relative_to(ROOT)), cell],
                            cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), f"signoff extract wrote no {netlist}"
    return netlist


def test_extracted_ratio_error_agrees_with_the_schematic(tmp_path):
    schematic = ROOT / "build" / "schematic" / f"{COMPARED_CELL}.spice"
    assert schematic.is_file(), f"no {schematic}: run make schematics"
    unit = mirror_deck.mirror_cells()[COMPARED_CELL]
    table_path = tmp_path / "table.tsv"
    table_path.write_text(library_lines([COMPARED_CELL]))
    results = {}
    for view, netlist in (("extracted", extract(COMPARED_CELL)), ("schematic", schematic)):
        raw, found = simulate(tmp_path / view, netlist, table_path)
        gain = raw[f"iout_ua_{COMPARED_CELL}"] / raw[f"iref_ua_{COMPARED_CELL}"]
        results[view] = (gain, found[f"ratio_error_signed_pct_{COMPARED_CELL}"], raw[f"vin_v_{COMPARED_CELL}"])
        print(f"{COMPARED_CELL} {view} at tt: I_OUT / I_REF {gain:.6f}, ratio error {results[view][1]:+.4f} %, "
              f"V(IN) {results[view][2]:.4f} V")

    # Check the gain against the ratio, and the two views against each other
    extracted, schematic_result = results["extracted"], results["schematic"]
    assert extracted[0] == pytest.approx(unit.ratio, rel=0.005)
    assert schematic_result[0] == pytest.approx(unit.ratio, rel=1e-6)
    assert abs(extracted[1] - schematic_result[1]) < 0.1
    assert extracted[2] == pytest.approx(schematic_result[2], abs=0.002)


def run_capacitance(folder, netlist, table_path=CASE_TABLE, header_text=".param vdd=1.8\n", environment=None, cells=()):
    """Run the capacitance command as signoff does, with its variables set."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text)
    variables = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header),
                     SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    for name, value in (environment or {}).items():
        if value is None:
            variables.pop(name, None)
        else:
            variables[name] = value
    arguments = [word for cell in cells for word in ("--cell", cell)]
    result = subprocess.run([sys.executable, "benches/mirrorcap.py", "--table", str(table_path), *arguments],
                            cwd=ROOT, env=variables, capture_output=True, text=True, timeout=600)
    print(f"mirrorcap on {netlist.name}: exit {result.returncode}")
    return result


def test_capacitance_mismatch_just_past_and_just_inside_the_limit(tmp_path):
    result = run_capacitance(tmp_path, CAPACITORS)
    assert result.returncode == 0, result.stderr
    found = testing.figures(result.stdout)
    bound = limit("mirror_cap_", "max")

    # Check a unit's node larger and past, X larger and inside, X larger and past
    past = 100 * 0.101 / 10.0505
    inside = 100 * 0.099 / 10.0495
    assert found["mismatch_pct_mirror_nfet_small"] == pytest.approx(past, rel=1e-5)
    assert found["mismatch_pct_mirror_pfet_medium"] == pytest.approx(inside, rel=1e-5)
    assert found["mismatch_pct_mirror_corner_unity"] == pytest.approx(past, rel=1e-5)
    assert bound < past < bound + 0.01 and bound - 0.02 < inside < bound

    # Check that the worst unit is picked, the second of four in one cell and the last in the other
    assert found["mismatch_pct_y2_mirror_nfet_small"] == pytest.approx(past, rel=1e-5)
    assert found["mismatch_pct_y1_mirror_nfet_small"] == pytest.approx(100 * 0.05 / 10.025, rel=1e-5)
    assert found["mismatch_pct_y4_mirror_pfet_medium"] == pytest.approx(inside, rel=1e-5)
    assert found["mismatch_pct_y2_mirror_pfet_medium"] == pytest.approx(0, abs=1e-4)

    # Check the totals against the capacitors, the coupling of X and Y1 in both, a capacitor inside Y1 in neither
    assert found["cap_ff_x_mirror_nfet_small"] == pytest.approx(10, rel=1e-6)
    assert found["cap_ff_y1_mirror_pfet_medium"] == pytest.approx(10.09, rel=1e-6)
    assert found["wiring_ff_y1_mirror_pfet_medium"] == pytest.approx(10.09, rel=1e-9)
    assert found["cap_ff_x_mirror_corner_unity"] == pytest.approx(10.101, rel=1e-6)
    assert found["wiring_ff_y1_mirror_corner_unity"] == pytest.approx(10, rel=1e-9)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("mirror_corner_unity IN OUT VC S B", "mirror_corner_other IN OUT VC S B"),
     "no subcircuit mirror_corner_unity"),
    (lambda text: text.replace("mirror_pfet_medium IN OUT VC S B", "mirror_pfet_medium IN OUT VC S"),
     "mirror_pfet_medium has ports IN OUT VC S, not IN OUT VC S B"),
    (lambda text: text.replace("C1 X S 6f\nC2 X B 4f", "C1 N1 S 6f\nC2 N1 B 4f"),
     "mirror_nfet_small has no net X; label every unit's node"),
    (lambda text: text.replace("C5 Y3 S 10f", "C5 N3 S 10f"), "mirror_nfet_small has no net Y3; label every unit's node"),
    (lambda text: text.replace("C4 Y2 S 10.101f", "C4 Y2 S 10.1O1f"), "capacitor value '10.1O1f' of 'C4 Y2 S 10.1O1f'"),
    (lambda text: text + text[text.index(".subckt mirror_corner_unity"):], "mirror_corner_unity is defined twice"),
])
def test_bad_netlist_fails_with_no_figure(tmp_path, edit, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(edit(CAPACITORS.read_text()))
    result = run_capacitance(tmp_path / "run", netlist)
    assert result.returncode != 0
    assert message in result.stderr
    assert not testing.figures(result.stdout)


@pytest.mark.parametrize("setting, message", [
    ({"SIGNOFF_NETLIST": None}, "SIGNOFF_NETLIST is not set"),
    ({"SIGNOFF_HEADER": None}, "SIGNOFF_HEADER is not set"),
    ({"SIGNOFF_VDD": "1.8x"}, "the supply 1.8x is not a positive voltage"),
    ({"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, "no netlist /nonexistent/cells.spice"),
])
def test_missing_setting_fails_with_no_figure(tmp_path, setting, message):
    result = run_capacitance(tmp_path, CAPACITORS, environment=setting)
    assert result.returncode != 0
    assert message in result.stderr
    assert not testing.figures(result.stdout)


def test_relative_paths_are_taken_from_where_the_script_starts(tmp_path):
    (tmp_path / "run").mkdir()
    shutil.copy(CAPACITORS, tmp_path / "cells.spice")
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "mirrorcap.py"), "--table", str(CASE_TABLE),
                             "--netlist", "cells.spice", "--header", "header.spice", "--dir", "run", "--vdd", "1.8"],
                            cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    assert testing.figures(result.stdout)["cap_ff_x_mirror_nfet_small"] == pytest.approx(10, rel=1e-6)


def test_failed_simulation_fails_with_no_figure(tmp_path):
    result = run_capacitance(tmp_path, CAPACITORS, header_text=".include /nonexistent/models.spice\n")
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr
    assert not testing.figures(result.stdout)


@pytest.mark.parametrize("case, message", [
    ("cap_garbled.txt", "cap_ff_y1_mirror_nfet_small has no number: '4.0O40000000e+01'"),
    ("cap_zero.txt", "cap_ff_y1_mirror_nfet_small is 0.0000000000e+00, not a positive"),
    ("cap_negative.txt", "cap_ff_x_mirror_nfet_small is -1.0000000000e+01, not a positive"),
    ("cap_nan.txt", "cap_ff_x_mirror_nfet_small is nan, not a positive"),
    ("cap_printed_twice.txt", "cap_ff_x_mirror_nfet_small is printed twice"),
])
def test_bad_capacitance_output_is_refused(case, message):
    with pytest.raises(mirrorcap.BenchError, match=re.escape(message)):
        mirrorcap.read_capacitances(CASES / case)


def test_capacitance_figures_need_every_node_of_every_cell():
    unit = mirror_deck.mirror_cells(CASE_TABLE)["mirror_nfet_small"]
    subcircuits = mirrorcap.read_subcircuits(CAPACITORS)
    lines = mirrorcap.check_cell("mirror_nfet_small", unit, subcircuits, CAPACITORS)
    measured = {"cap_ff_x_mirror_nfet_small": 10.0, "cap_ff_y1_mirror_nfet_small": 10.0, "cap_ff_y2_mirror_nfet_small": 10.0,
                "cap_ff_y4_mirror_nfet_small": 10.0}
    with pytest.raises(mirrorcap.BenchError, match="mirror_nfet_small: no value for cap_ff_y3_mirror_nfet_small"):
        mirrorcap.cell_figures("mirror_nfet_small", unit, lines, measured, CAPACITORS, Path("run"))


def test_extracted_wiring_equals_the_hand_sum(tmp_path):
    netlist = extract(COMPARED_CELL)
    text = netlist.read_text()

    # Delete the device lines, so that the deck measures the wiring alone
    lines = text.splitlines()
    kept = [line for line in lines if line[:1] not in ("X", "x")]
    assert len(lines) - len(kept) >= 20, "the extracted netlist holds too few devices"
    wiring = tmp_path / f"{COMPARED_CELL}.spice"
    wiring.write_text("\n".join(kept) + "\n")

    # Sum the capacitors on X by hand, then measure both netlists
    subcircuits = mirrorcap.read_subcircuits(wiring)
    parts = [line.split() for line in subcircuits[COMPARED_CELL][1] if line[:1] in "Cc"]
    attached = [float(words[3]) for words in parts
                if mirrorcap.piece_of(words[1], "X") != mirrorcap.piece_of(words[2], "X")]
    hand = sum(attached) * 1e15
    header = f".lib {kit_library()} tt\n.temp 27\n.param vdd=1.8\n"
    alone = run_capacitance(tmp_path / "wiring", wiring, table.TABLE, header, cells=[COMPARED_CELL])
    whole = run_capacitance(tmp_path / "whole", netlist, table.TABLE, header, cells=[COMPARED_CELL])
    assert alone.returncode == 0 and whole.returncode == 0, alone.stderr + whole.stderr
    measured, total = testing.figures(alone.stdout), testing.figures(whole.stdout)
    print(f"{COMPARED_CELL} X: hand sum {hand:.4f} fF of {len(attached)} capacitors, wiring alone simulated "
          f"{measured[f'cap_ff_x_{COMPARED_CELL}']:.4f} fF, with the devices {total[f'cap_ff_x_{COMPARED_CELL}']:.4f} fF")

    # Check the simulation and the script's own sum against the hand sum
    assert measured[f"cap_ff_x_{COMPARED_CELL}"] == pytest.approx(hand, rel=0.01)
    assert total[f"wiring_ff_x_{COMPARED_CELL}"] == pytest.approx(hand, rel=1e-6)
    assert total[f"cap_ff_x_{COMPARED_CELL}"] > hand


def test_benches_and_rows_are_configured():
    configuration = tomllib.loads(CONFIGURATION.read_text())
    benches = {bench["name"]: bench for bench in configuration.get("bench", [])}
    assert benches["mirror"]["deck"] == "build/benches/mirror.sp"
    assert benches["mirror"]["post"] == "python3 benches/mirror.py"
    assert benches["mirrorcap"]["command"] == "python3 benches/mirrorcap.py"

    # Check that the capacitance bench and the rows cover every mirror cell of the table
    cells = list(mirror_deck.mirror_cells())
    assert benches["mirrorcap"]["cell"] == cells
    found = rows()
    for cell in cells:
        for row, figure, bound, value in (("mirror_ratio", "mirror.ratio_error_pct", "max", 0.5),
                                          ("mirror_margin", "mirror.margin_mv", "min", 50),
                                          ("mirror_cap", "mirrorcap.mismatch_pct", "max", 1.0)):
            spec = found.get(f"{row}_{cell}")
            assert spec, f"no row {row}_{cell}"
            assert spec["figure"] == f"{figure}_{cell}" and spec[bound] == value and spec.get("about")

    # Check that every mirror cell is extracted with its resistance, which sets the ratio error
    extracted = {entry["name"]: entry for entry in configuration.get("cell", [])}
    assert all(extracted.get(cell, {}).get("parasitics") == "rc" for cell in cells)

    # Check that make schematics writes the deck that signoff reads
    for target in ("schematics", "signoff"):
        result = subprocess.run(["make", "-n", "-B", target], cwd=ROOT, capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stderr
        assert "benches/mirror_deck.py build/benches/mirror.sp" in result.stdout, f"make {target} does not write the deck"
