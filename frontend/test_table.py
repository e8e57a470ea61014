"""gm/ID table reader tests."""

from pathlib import Path

import numpy as np
import pytest

from frontend.sizing import kit
from frontend.sizing.table import Table, Tables, TableError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "gmid"
TABLES = ROOT / "frontend" / "tables"


def read_case(name):
    print(f"reading case {name}")
    return Table(CASES / name, "nfet_01v8", "tt")


def test_good_case_reads():
    table = read_case("good.csv")
    assert table.lengths == [0.5, 1.0]
    curve = table.curve(1.0)
    assert list(curve.vgs) == [0.41, 0.42, 0.43, 0.44]
    assert curve.columns["id_per_w_ua_per_um"][2] == 0.00689


@pytest.mark.parametrize("name, message", [
    ("garbled_number.csv", ":6: not a number: '0.0O6119'"),
    ("short_row.csv", ":10: 7 values, expected 8"),
    ("nan.csv", ":6: ft_ghz is nan, not a finite number"),
    ("negative.csv", ":9: cgg_per_w_ff_per_um is -3.54, not positive"),
    ("vgs_falling.csv", ":6: Vgs 0.42 V does not rise from 0.43 V"),
    ("current_falling.csv", ":10: ID/W 0.005 uA/um does not rise"),
    ("length_order.csv", ":8: length 0.5 um after 1 um, not in rising order"),
    ("length_again.csv", ":10: length 0.5 um again after 1 um"),
    ("one_row.csv", "length 1 um has 1 row, at least 2 needed"),
    ("no_heading.csv", ":1: no heading comment"),
    ("wrong_device.csv", ":2: not the table of nfet_01v8 at tt"),
    ("missing_column.csv", ":3: no column gm_gds"),
    ("header_only.csv", "3 lines, too short for a table"),
    ("no_such_table.csv", "no such table; run make tables"),
])
def test_bad_case_fails_naming_the_file(name, message):
    with pytest.raises(TableError) as caught:
        read_case(name)
    print(f"  {caught.value}")
    assert str(caught.value).startswith(str(CASES / name))
    assert message in str(caught.value)


def test_length_outside_the_table_fails_on_both_sides():
    table = read_case("good.csv")
    for length in (0.5 - 1e-3, 1.0 + 1e-3):
        with pytest.raises(TableError, match=f"length {length:g} um is outside the table"):
            table.curve(length)
    table.curve(0.5)
    table.curve(1.0)


def test_length_between_is_interpolated_at_equal_current_times_length():
    table = read_case("good.csv")
    length = np.sqrt(0.5)
    curve = table.curve(length)
    low, high = table.curve(0.5), table.curve(1.0)

    # Expect the 0.5 um rows that the 1 um rows' ID/W times L covers, the same ID/W times L
    level = low.columns["id_per_w_ua_per_um"] * 0.5
    reach = high.columns["id_per_w_ua_per_um"] * 1.0
    kept = (level >= reach[0]) & (level <= reach[-1])
    print(f"  {kept.sum()} rows at {length:.4f} um")
    assert kept.sum() == 3
    assert np.allclose(curve.columns["id_per_w_ua_per_um"] * length, level[kept], rtol=1e-12)

    # Expect every other column the mean in log L of both lengths at that level
    vgs_high = [high.crossings("id_per_w_ua_per_um", each)[0] for each in level[kept] / 1.0]
    gm_id_high = np.array([high.at("gm_id_per_v", vgs) for vgs in vgs_high])
    expected = np.sqrt(low.columns["gm_id_per_v"][kept] * gm_id_high)
    assert np.allclose(curve.columns["gm_id_per_v"], expected, rtol=1e-12)
    assert np.allclose(curve.vgs, (low.vgs[kept] + np.array(vgs_high)) / 2, rtol=1e-12)


def test_lengths_without_a_shared_current_range_fail(tmp_path):
    text = (CASES / "good.csv").read_text().replace("\n1,0.41,26.44,0.00408,", "\n1,0.41,26.44,0.00008,")
    text = text.replace("1,0.42,26.2,0.005309,", "1,0.42,26.2,0.0001,")
    text = text.replace("1,0.43,25.94,0.00689,", "1,0.43,25.94,0.0002,")
    text = text.replace("1,0.44,25.66,0.008918,", "1,0.44,25.66,0.0003,")
    path = tmp_path / "nfet_01v8_tt.csv"
    path.write_text(text)
    with pytest.raises(TableError, match="share too little of their current range"):
        Table(path, "nfet_01v8", "tt").curve(0.7)


def test_log_columns_invert_what_they_interpolate():
    curve = read_case("good.csv").curve(0.5)
    density = curve.at("id_per_w_ua_per_um", 0.425)
    assert curve.crossings("id_per_w_ua_per_um", density) == pytest.approx([0.425], abs=1e-12)
    assert density == pytest.approx(np.sqrt(0.00476 * 0.006119), rel=1e-12)


def test_committed_tables_all_read():
    tables = Tables(TABLES)
    for device in kit.DEVICES:
        for corner in kit.CORNERS:
            table = tables.get(device.name, corner.name)
            print(f"{device.name} at {corner.name}: lengths {table.lengths}")
            assert tuple(table.lengths) == device.lengths
            for length in table.lengths:
                vgs = table.curve(length).vgs
                assert vgs[0] == 0 and vgs[-1] == pytest.approx(corner.vdd)
                assert len(vgs) == corner.points + 1
