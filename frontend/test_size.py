"""gm/ID sizing tests."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from frontend.sizing import bias, kit, sweep
from frontend.sizing.size import Point, Sized, SizingError, evaluate, size, solve, split, usable, worst
from frontend.sizing.table import Curve, TableError, Tables

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "frontend" / "tables"


@pytest.fixture(scope="module")
def tables():
    return Tables(TABLES)


def current_for(tables, device, length, gm_id, width=8.0):
    """Drain current in A that puts a device of this W at this gm/ID at the sizing corner."""
    curve = usable(tables, device, length)
    vgs = max(curve.crossings("gm_id_per_v", gm_id))
    return curve.at("id_per_w_ua_per_um", vgs) * 1e-6 * width


@pytest.mark.parametrize("device, length", [("nfet_01v8", 0.5), ("pfet_01v8_lvt", 0.35), ("pfet_01v8", 0.7)])
def test_gm_id_past_the_weak_inversion_limit_fails(tables, device, length):
    largest = usable(tables, device, length).columns["gm_id_per_v"].max()
    print(f"  largest gm/ID of {device} at L {length} um: {largest:.4f}")
    current = current_for(tables, device, length, largest - 0.01)
    with pytest.raises(SizingError, match=f"gm/ID {largest + 0.01:g} 1/V is above the weak-inversion limit"):
        size(tables, device, current, length, gm_id=largest + 0.01)
    sized = size(tables, device, current, length, gm_id=largest - 0.01)
    print(f"  just below: W {sized.width} um, gm/ID at tt {sized.points['tt'].gm_id:.3f}")
    assert sized.points["tt"].gm_id == pytest.approx(largest - 0.01, rel=0.01)


def test_weak_inversion_limit_is_where_every_corner_holds(tables):
    whole = tables.get("nfet_01v8", "tt").curve(0.5).columns["gm_id_per_v"].max()
    largest = usable(tables, "nfet_01v8", 0.5).columns["gm_id_per_v"].max()
    print(f"  tt table's largest gm/ID {whole}, largest that every corner holds {largest:.4f}")
    assert largest < whole


def test_gm_id_past_the_strong_inversion_end_fails(tables):
    smallest = usable(tables, "nfet_01v8", 1.0).columns["gm_id_per_v"].min()
    with pytest.raises(SizingError, match="below the strong-inversion end"):
        size(tables, "nfet_01v8", 1e-3, 1.0, gm_id=smallest - 0.01)
    size(tables, "nfet_01v8", 1e-3, 1.0, gm_id=smallest + 0.01, finger_limit=20)


@pytest.mark.parametrize("device, length", [
    ("nfet_01v8", 0.149), ("nfet_01v8", 2.001), ("pfet_01v8_lvt", 0.349), ("pfet_01v8_lvt", 2.001),
])
def test_length_just_outside_the_tables_fails(tables, device, length):
    with pytest.raises(SizingError, match=f"length {length:g} um is outside the table of {device}"):
        size(tables, device, 5e-6, length, gm_id=10)


@pytest.mark.parametrize("device, length", [("nfet_01v8", 0.15), ("nfet_01v8", 2.0), ("pfet_01v8_lvt", 0.35)])
def test_length_at_the_table_ends_works(tables, device, length):
    sized = size(tables, device, 100e-6, length, gm_id=10)
    assert sized.length == length


def test_three_budgets_give_one_device(tables):
    by_gm_id = size(tables, "nfet_01v8_lvt", 40e-6, 0.5, gm_id=12)
    by_gm = size(tables, "nfet_01v8_lvt", 40e-6, 0.5, gm=480e-6)
    by_vdsat = size(tables, "nfet_01v8_lvt", 40e-6, 0.5, vdsat=by_gm_id.points["tt"].vdsat)
    print(f"W {by_gm_id.width}, {by_gm.width}, {by_vdsat.width} um")
    assert by_gm_id == by_gm
    assert by_vdsat.width == pytest.approx(by_gm_id.width, abs=0.02)


def test_same_w_and_l_at_every_corner(tables):
    sized = size(tables, "pfet_01v8", 5e-6, 0.7, gm_id=12)
    assert set(sized.points) == {corner.name for corner in kit.CORNERS}
    for point in sized.points.values():
        print(f"  {point.corner}: gm/ID {point.gm_id:.2f}, Vgs {point.vgs:.3f} V, fT {point.ft:.3g} Hz")
        assert point.current == 5e-6
        assert point.gm == pytest.approx(point.gm_id * point.current)
        assert point.ft == pytest.approx(point.gm / (2 * np.pi * point.cgg), rel=0.02)

    # Expect the hot slow corner in stronger inversion and the cold fast one in weaker
    assert sized.points["ss_hot"].gm_id < sized.points["tt"].gm_id < sized.points["ff_cold"].gm_id


@pytest.mark.parametrize("arguments, message", [
    ({}, "give exactly one of gm_id, gm and vdsat, got none"),
    ({"gm_id": 10, "gm": 1e-4}, "give exactly one of gm_id, gm and vdsat"),
    ({"gm_id": 10, "current": 0}, "drain current 0 A is not positive"),
    ({"gm_id": 10, "device": "nfet_05v0"}, "no device nfet_05v0"),
    ({"gm_id": 10, "finger_limit": 1.0}, "finger width limit 1.0 um is below the narrowest finger"),
    ({"vdsat": 0.01}, "Vdsat 0.01 V is below the smallest"),
    ({"vdsat": 1.5}, "Vdsat 1.5 V is above the largest"),
    ({"gm_id": 40}, "above the weak-inversion limit"),
    ({"gm_id": 10, "current": 1e-7}, "narrower than two 1.2 um fingers"),
    ({"gm_id": 10, "current": 0.1}, "needs more than 32 fingers of 4 um"),
])
def test_bad_budget_fails(tables, arguments, message):
    budget = dict({"device": "nfet_01v8", "current": 5e-6, "length": 0.5}, **arguments)
    with pytest.raises(SizingError) as caught:
        size(tables, **budget)
    print(f"  {caught.value}")
    assert message in str(caught.value)


def test_missing_table_fails_naming_the_file(tmp_path):
    with pytest.raises(SizingError, match=re.escape(str(tmp_path / "nfet_01v8_tt.csv"))):
        size(Tables(tmp_path), "nfet_01v8", 5e-6, 0.5, gm_id=10)


def test_density_outside_a_corner_table_fails_naming_the_corner(tables):
    table = tables.get("pfet_01v8_lvt", "ss_hot")
    with pytest.raises(TableError, match=r"at ss_hot, L 0.35 um is outside the table's"):
        evaluate(table, 0.35, 1e-12, 8.0)
    with pytest.raises(TableError, match=r"at ss_hot, L 0.35 um is outside the table's"):
        evaluate(table, 0.35, 1e-2, 8.0)


def test_corners_without_a_shared_current_range_fail(tmp_path):
    good = (ROOT / "tests" / "cases" / "gmid" / "good.csv").read_text()
    for corner in kit.CORNERS:
        text = good.replace("# nfet_01v8 at tt (", f"# nfet_01v8 at {corner.name} (")
        if corner.name == "ss_hot":
            lines = text.splitlines()
            for index in range(3, len(lines)):
                words = lines[index].split(",")
                words[3] = f"{float(words[3]) * 1000:g}"
                lines[index] = ",".join(words)
            text = "\n".join(lines) + "\n"
        (tmp_path / f"nfet_01v8_{corner.name}.csv").write_text(text)
    with pytest.raises(SizingError, match="no ID/W of nfet_01v8 at L 0.5 um lies in every corner's table"):
        size(Tables(tmp_path), "nfet_01v8", 1e-9, 0.5, gm_id=25)


def make_sized(vdsat_by_corner):
    points = {corner: Point(corner, 1e-6, 10, 1e-5, 1e-7, 1e-15, 1e9, vdsat, 0.5)
              for corner, vdsat in vdsat_by_corner.items()}
    return Sized("nfet_01v8", 4.0, 1.0, 2, 2.0, points)


@pytest.mark.parametrize("vdsat, corner", [
    ({"tt": 0.10, "ss_hot": 0.20, "ff_cold": 0.15}, "ss_hot"),
    ({"tt": 0.10, "ss_hot": 0.15, "ff_cold": 0.20}, "ff_cold"),
    ({"tt": 0.20, "ss_hot": 0.15, "ff_cold": 0.10}, "tt"),
])
def test_worst_headroom_is_the_largest_vdsat(vdsat, corner):
    name, value = worst(make_sized(vdsat).headroom(0.3))
    assert name == corner
    assert value == pytest.approx(0.1)


def test_worst_of_nothing_fails():
    with pytest.raises(SizingError, match="no corners"):
        worst({})


@pytest.mark.parametrize("width, limit, fingers, finger_width", [
    (8.84, 4.0, 4, 2.21),
    (5.0, 4.0, 2, 2.5),
    (7.0, 4.0, 4, 1.75),
    (9.0, 2.0, 6, 1.5),
    (2.4, 4.0, 2, 1.2),
    (128.0, 4.0, 32, 4.0),
])
def test_fingers_nearest_the_table_width(width, limit, fingers, finger_width):
    assert split("nfet_01v8", width, limit) == (fingers, finger_width)


@pytest.mark.parametrize("width, message", [(2.39, "narrower than two"), (128.5, "needs more than 32 fingers")])
def test_fingers_past_the_library_limits_fail(width, message):
    with pytest.raises(SizingError, match=message):
        split("nfet_01v8", width, 4.0)


@pytest.mark.parametrize("values, count, highest", [
    ([20, 15, 12, 14, 16, 12.5, 11], 3, 0.4 + 0.1 * 3 / 3.5),
    ([20, 17, 12, 11, 10, 11, 13.5], 2, 0.5 + 0.1 * 2 / 2.5),
])
def test_solve_takes_the_highest_vgs_crossing(values, count, highest):
    vgs = np.round(np.arange(len(values)) * 0.1, 6)
    curve = Curve(1.0, {"vgs_v": vgs, "gm_id_per_v": np.array(values, dtype=float)})
    table = Tables(TABLES).get("nfet_01v8", "tt")
    found = solve(curve, "gm_id_per_v", 13, "gm/ID", "1/V", table, "nfet_01v8", 1.0)
    print(f"  crossings {curve.crossings('gm_id_per_v', 13)}, taken {found:.4f}")
    assert len(curve.crossings("gm_id_per_v", 13)) == count
    assert found == pytest.approx(highest)


def test_pfet_hump_takes_the_strong_inversion_side(tables):
    curve = tables.get("pfet_01v8", "tt").curve(0.15)
    crossings = curve.crossings("gm_id_per_v", 14.5)
    print(f"  pfet_01v8 L 0.15 um at gm/ID 14.5: Vgs {crossings}")
    assert len(crossings) == 3
    sized = size(tables, "pfet_01v8", 20e-6, 0.15, gm_id=14.5)
    assert sized.points["tt"].vgs == pytest.approx(crossings[-1], abs=0.005)


def test_sized_devices_meet_their_budget_in_a_direct_run(tmp_path, tables):
    corner = kit.corner("tt")
    sized = {}
    for budget in bias.DEVICES:
        sized[budget.name] = size(tables, budget.device, budget.current, budget.length, gm_id=budget.gm_id,
                                  step=budget.step)

    # Add a length between the tables' by Vdsat, and another by gm
    sized["pfet_by_vdsat"] = size(tables, "pfet_01v8", 20e-6, 0.7, vdsat=0.15)
    sized["nfet_by_gm"] = size(tables, "nfet_01v8", 50e-6, 0.35, gm=600e-6)

    # Force each device's current as its fingers, and let a high-gain loop set the gate for the tables' Vds
    lines = [f"* sized devices\n.lib {sweep.library()} {corner.process}\n.temp {corner.temperature}"]
    for name, device in sized.items():
        sign = kit.device(device.device).polarity
        current = device.points["tt"].current
        if sign > 0:
            lines.append(f"idrain_{name} 0 drain_{name} dc {current:g}")
        else:
            lines.append(f"idrain_{name} drain_{name} 0 dc {current:g}")
        lines.append(f"egate_{name} gate_{name} 0 drain_{name} level_{name} 1e4")
        lines.append(f"vlevel_{name} level_{name} 0 dc {sign * corner.vds:.4f}")
        for finger in range(device.fingers):
            lines.append(f"x{name}_{finger} drain_{name} gate_{name} 0 0 sky130_fd_pr__{device.device} "
                         f"w={device.finger_width:g} l={device.length:g} nf=1")
    lines += [".control", "set num_threads=1", "op"]
    for name, device in sized.items():
        lines.append(f"let vgs_{name} = abs(v(gate_{name}))")
        lines.append(f"let vds_{name} = abs(v(drain_{name}))")
        lines.append(f"let gm_{name} = {device.fingers} * @m.x{name}_0.msky130_fd_pr__{device.device}[gm]")
        lines.append(f'echo "{name} = $&vgs_{name} $&vds_{name} $&gm_{name}"')
    lines += [".endc", ".end"]
    deck = "\n".join(lines) + "\n"
    (tmp_path / "sized.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "sized.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    # Compare the run's Vgs and gm/ID with the sizing's
    for name, device in sized.items():
        found = re.search(rf"^{name} = (\S+) (\S+) (\S+)$", result.stdout, re.MULTILINE)
        assert found, f"no line for {name}"
        vgs, vds, gm = (float(each) for each in found.groups())
        point = device.points["tt"]
        print(f"  {name}: {device.fingers} x {device.finger_width} um, L {device.length} um, "
              f"{point.current * 1e6:g} uA: Vgs {vgs:.3f} V against {point.vgs:.3f} V "
              f"({(vgs - point.vgs) * 1e3:+.0f} mV), gm/ID {gm / point.current:.2f} against {point.gm_id:.2f} "
              f"({(gm / point.current / point.gm_id - 1) * 100:+.1f} %)")
        assert vds == pytest.approx(corner.vds, abs=1e-3)
        assert vgs == pytest.approx(point.vgs, abs=0.015)
        assert gm / point.current == pytest.approx(point.gm_id, rel=0.03)


def run_command(*arguments):
    result = subprocess.run([sys.executable, "-m", "frontend.sizing", *arguments], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout[-3000:])
    return result


def test_bias_command_prints_every_device_at_every_corner():
    result = run_command("bias")
    assert result.returncode == 0, result.stderr
    rows = [line for line in result.stdout.splitlines() if line.startswith("| ")]
    assert len(rows) == 1 + len(bias.DEVICES) * len(kit.CORNERS)
    for budget in bias.DEVICES:
        assert f"| {budget.name} | {budget.device} |" in result.stdout
        assert re.search(rf"^sizing: {budget.name}: largest Vdsat \d+ mV at \w+$", result.stdout, re.MULTILINE)
    assert re.search(r"^sizing: \d+ groups draw their sized devices$", result.stdout, re.MULTILINE)


def test_device_command_fails_past_the_limit():
    result = run_command("device", "nfet_01v8", "--current", "5e-6", "--length", "1", "--gm-id", "40")
    assert result.returncode == 1
    assert "sizing: FAIL: nfet_01v8: gm/ID 40 1/V is above the weak-inversion limit" in result.stdout


def test_command_without_tables_fails_naming_the_file(tmp_path):
    result = run_command("--tables", str(tmp_path), "bias")
    assert result.returncode == 1
    assert f"{tmp_path / (bias.DEVICES[0].device + '_tt.csv')}: no such table" in result.stdout
