"""Pair capacitance bench tests."""

import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from benches import paircap, paircap_deck, testing
from cells import table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "paircap"
CASE_TABLE = CASES / "table.tsv"
CONFIGURATION = ROOT / "signoff" / "crispcells.toml"
HAND_CELL = "pair_nfet_interdigitated_medium"


def run_post(folder, table=CASE_TABLE, log_case=None):
    """Run the post script as signoff does, on a case copied to run.log."""
    case = CASES / log_case if log_case is not None else None
    return testing.run_post("paircap.py", folder, ["--table", str(table)], case=case)


def spec_limit():
    """Return the one max of the pair capacitance rows."""
    rows = tomllib.loads(CONFIGURATION.read_text()).get("spec", [])
    limits = {row["max"] for row in rows if row["name"].startswith("pair_cap_")}
    assert len(limits) == 1, f"pair_cap rows have limits {limits}"
    return limits.pop()


def missing_rows(table_path):
    """Return the pair cells of a table that have no proper row in the configuration."""
    configuration = tomllib.loads(CONFIGURATION.read_text())
    rows = {row["name"]: row for row in configuration.get("spec", [])}
    missing = []
    for cell in paircap_deck.pair_cells(table_path):
        row = rows.get(f"pair_cap_{cell}")
        if not row or row.get("figure") != f"paircap.mismatch_pct_{cell}" or row.get("max") != 1.0:
            missing.append(cell)
    return missing


def test_just_past_and_just_inside_the_limit(tmp_path):
    limit = spec_limit()
    result = run_post(tmp_path, log_case="limit.txt")
    assert result.returncode == 0, result.stderr
    found = testing.figures(result.stdout)

    # Check the drain of the first cell just past the limit
    assert found["drain_mismatch_pct_pair_first"] == pytest.approx(100 * 0.101 / 9.9995, rel=1e-5)
    assert limit < found["mismatch_pct_pair_first"] < limit + 0.02

    # Check the gate of the second cell just inside it
    assert found["gate_mismatch_pct_pair_second"] == pytest.approx(100 * 0.099 / 10.0005, rel=1e-5)
    assert limit - 0.02 < found["mismatch_pct_pair_second"] < limit


def test_the_worse_of_drain_and_gate_is_picked(tmp_path):
    result = run_post(tmp_path, log_case="order.txt")
    assert result.returncode == 0, result.stderr
    found = testing.figures(result.stdout)
    larger, smaller = 100 * 0.4 / 7.8, 100 * 0.1 / 4.95

    # Check a worse drain in the first cell
    assert found["drain_mismatch_pct_pair_first"] == pytest.approx(larger, rel=1e-5)
    assert found["gate_mismatch_pct_pair_first"] == pytest.approx(smaller, rel=1e-5)
    assert found["mismatch_pct_pair_first"] == pytest.approx(larger, rel=1e-5)

    # Check a worse gate in the second cell, with B the larger
    assert found["drain_mismatch_pct_pair_second"] == pytest.approx(smaller, rel=1e-5)
    assert found["gate_mismatch_pct_pair_second"] == pytest.approx(larger, rel=1e-5)
    assert found["mismatch_pct_pair_second"] == pytest.approx(larger, rel=1e-5)


@pytest.mark.parametrize("log_case, message", [
    (None, "no ngspice output"),
    ("missing_cell.txt", "pair_second: no value for cap_ff_da_pair_second"),
    ("missing_net.txt", "pair_second: no value for cap_ff_gb_pair_second"),
    ("garbled.txt", "cap_ff_db_pair_first has no number: '9.9O900000e+00'"),
    ("empty_value.txt", "cap_ff_da_pair_second has no number: ''"),
    ("negative.txt", "cap_ff_ga_pair_first is -2.00000000e+01, not a positive"),
    ("zero.txt", "cap_ff_gb_pair_second is 0.00000000e+00, not a positive"),
    ("nan.txt", "cap_ff_da_pair_first is nan, not a positive"),
    ("printed_twice.txt", "cap_ff_ga_pair_first is printed twice"),
])
def test_bad_output_fails_with_no_figure(tmp_path, log_case, message):
    result = run_post(tmp_path, log_case=log_case)
    assert result.returncode != 0
    assert message in result.stderr
    assert not testing.figures(result.stdout), f"figures printed despite the failure: {result.stdout}"


def test_missing_signoff_folder_fails():
    result = testing.run_without_folder("paircap.py")
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert not testing.figures(result.stdout)


def test_every_pair_cell_has_a_spec_row():
    missing = missing_rows(table.TABLE)
    print(f"pair cells without a pair_cap row: {missing or 'none'}")
    assert not missing, f"add a pair_cap row to {CONFIGURATION.name} for {', '.join(missing)}"

    # Check that the check sees cells it has no row for
    assert missing_rows(CASE_TABLE) == ["pair_first", "pair_second"]


def test_bench_is_configured_with_the_written_deck():
    benches = {bench["name"]: bench for bench in tomllib.loads(CONFIGURATION.read_text()).get("bench", [])}
    assert benches["paircap"]["deck"] == "build/benches/paircap.sp"
    assert benches["paircap"]["post"] == "python3 benches/paircap.py"

    # Check that make schematics writes the deck that signoff reads
    for target in ("schematics", "signoff"):
        result = subprocess.run(["make", "-n", "-B", target], cwd=ROOT, capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stderr
        assert "benches/paircap_deck.py build/benches/paircap.sp" in result.stdout, f"make {target} does not write the deck"


def test_deck_drives_each_net_once_with_equal_bias(tmp_path):
    deck = tmp_path / "paircap.sp"
    assert paircap_deck.main([str(deck)]) == 0
    text = deck.read_text()
    assert "set num_threads=1" in text
    for cell, kind in paircap_deck.pair_cells().items():
        rail = "0" if kind == "nfet" else "vdd"
        bias = {"DA": "drain", "DB": "drain", "GA": rail, "GB": rail, "S": rail, "B": rail}
        copies = re.findall(rf"^X{cell}_(\w\w) (.*) {cell}$", text, re.MULTILINE)
        assert [driven for driven, _ in copies] == ["da", "db", "ga", "gb"], cell

        # Check one driven port with its own source, and every other port at the bias of A and B alike
        for driven, nodes in copies:
            expected = [f"n_{cell}_{driven}" if port == driven.upper() else bias[port] for port in paircap_deck.PORTS]
            assert nodes.split() == expected, f"{cell} driven at {driven}"
            assert re.search(rf"^V{cell}_{driven} n_{cell}_{driven} 0 dc \S+ ac 1$", text, re.MULTILINE)


def capacitors(netlist):
    """Return [(node, node, F)] for each capacitor line of a netlist."""
    found = []
    for line in netlist.splitlines():
        if line[:1] in ("C", "c"):
            words = line.split()
            assert len(words) == 4, f"unread capacitor line: {line}"
            found.append((words[1], words[2], float(words[3])))
    return found


def test_wiring_capacitance_equals_the_hand_sum(tmp_path):
    # Extract the cell as signoff does
    print(f"extracting {HAND_CELL}")
    result = subprocess.run(["signoff", "extract", str(CONFIGURATION.relative_to(ROOT)), HAND_CELL],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    extracted = (ROOT / "build" / "extracted" / f"{HAND_CELL}.spice").read_text()

    # Delete the device lines
    lines = extracted.splitlines()
    kept = [line for line in lines if line[:1] not in ("X", "x")]
    assert len(lines) - len(kept) >= 8, "the extracted netlist holds too few devices"
    netlist = tmp_path / f"{HAND_CELL}.spice"
    netlist.write_text("\n".join(kept) + "\n")

    # Run the same measurement on the wiring alone
    deck = tmp_path / "hand.sp"
    assert paircap_deck.main([str(deck), "--cell", HAND_CELL, "--include", str(netlist), "--vdd", "1.8"]) == 0
    print(f"running ngspice on {deck.name}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = tmp_path / "run.log"
    log.write_text(result.stdout + result.stderr)
    assert result.returncode == 0 and "Error" not in log.read_text(), log.read_text()[-2000:]
    simulated = paircap.read_capacitances(log)

    # Compare each net with the plain sum of its capacitors
    parts = capacitors("\n".join(kept))
    for net in ("DA", "DB", "GA", "GB"):
        attached = [farad for first, second, farad in parts if net in (first, second) and first != second]
        assert attached, f"no capacitor on {net}"
        hand = sum(attached) * 1e15
        measured = simulated[f"cap_ff_{net.lower()}_{HAND_CELL}"]
        print(f"{HAND_CELL} {net}: hand sum {hand:.5f} fF of {len(attached)} capacitors, simulated {measured:.5f} fF")
        assert measured == pytest.approx(hand, rel=0.01)
