"""Bias block bench tests."""

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from benches import bias, bias_deck, bias_startup, bias_startup_deck, testing
from frontend.schematic import devices
from frontend.sizing import bias as block

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bias"
NETLIST = ROOT / "build" / "frontend" / "fe_bias.spice"
PREAMP_NETLIST = ROOT / "build" / "frontend" / "fe_preamp.spice"
CONFIGURATION = ROOT / "signoff" / "frontend.toml"

# Boltzmann's constant and the electron charge, exact in SI since 2019
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def run(script, folder, text, temperature="27", table=None):
    """Run a post script as signoff does, on text written to run.log, at a corner's temperature in C."""
    if table is not None:
        (folder / bias_startup_deck.TABLE).write_text(table)
    result = testing.run_post(script, folder, text=text, temperature=temperature)
    print(result.stderr)
    return result


def op_case():
    return (CASES / "op.txt").read_text()


def replace(text, name, value):
    """Set one figure's value in a log."""
    changed, count = re.subn(rf"^{name} = .*$", f"{name} = {value}", text, flags=re.MULTILINE)
    assert count == 1, name
    return changed


def drop(text, name):
    changed, count = re.subn(rf"^{name} = .*\n", "", text, flags=re.MULTILINE)
    assert count == 1, name
    return changed


def values_of(text):
    return {name.lower(): float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


# Operating point post script

def test_op_figures_match_a_hand_computation(tmp_path):
    result = run("bias.py", tmp_path, op_case())
    assert result.returncode == 0
    found, raw = testing.figures(result.stdout), values_of(op_case())

    # Compute the hand figure with the constants in SI units
    hand = BOLTZMANN * (raw["temperature_c"] + 273.15) / CHARGE * math.log(8) / raw["segment_ohm"] * 1e6
    margins = [raw[name] - raw[name.replace("vds_mv_", "vdsat_mv_")] for name in raw if name.startswith("vds_mv_")]
    errors = [abs(raw[f"output_ua_{output.port.lower()}"] / (2 * raw["reference_ua"]) - 1) * 100
              for output in block.OUTPUTS]
    assert found["hand_ua"] == pytest.approx(hand, rel=1e-5)
    assert found["reference_error_pct"] == pytest.approx(abs(raw["reference_ua"] / hand - 1) * 100, rel=1e-4)
    assert found["headroom_mv"] == pytest.approx(min(margins), rel=1e-5)
    assert found["output_error_pct"] == pytest.approx(max(errors), rel=1e-4)
    assert found["power_mw"] == pytest.approx(raw["supply_v"] * raw["supply_ua"] / 1000, rel=1e-5)
    assert found["injector_pct"] == pytest.approx(100 * raw["injector_ua"] / raw["reference_ua"], rel=1e-4)


@pytest.mark.parametrize("device", ["core_sources_a", "source_filter_output"])
def test_headroom_picks_the_least_device_in_either_order(tmp_path, device):
    text = op_case()
    raw = values_of(text)
    text = replace(text, f"vds_mv_{device}", raw[f"vdsat_mv_{device}"] + 10)
    result = run("bias.py", tmp_path, text)
    assert result.returncode == 0
    assert testing.figures(result.stdout)["headroom_mv"] == pytest.approx(10, abs=1e-3)
    assert f"in {device}" in result.stderr


@pytest.mark.parametrize("port", ["PREAMP_FIRST", "SAMPLER_SINK"])
def test_output_error_picks_the_largest_in_either_order(tmp_path, port):
    text = op_case()
    raw = values_of(text)
    text = replace(text, f"output_ua_{port.lower()}", 2 * raw["reference_ua"] * 0.9)
    result = run("bias.py", tmp_path, text)
    assert result.returncode == 0
    assert testing.figures(result.stdout)["output_error_pct"] == pytest.approx(10, rel=1e-4)
    assert f"in {port}" in result.stderr


def test_a_device_below_its_vdsat_gives_a_negative_headroom(tmp_path):
    text = op_case()
    raw = values_of(text)
    text = replace(text, "vds_mv_amplifier_tail_device", raw["vdsat_mv_amplifier_tail_device"] - 5)
    result = run("bias.py", tmp_path, text)
    assert result.returncode == 0
    assert testing.figures(result.stdout)["headroom_mv"] == pytest.approx(-5, abs=1e-3)


@pytest.mark.parametrize("offset, passes", [(0.009, True), (0.011, False)])
def test_the_deck_temperature_must_be_the_corners(tmp_path, offset, passes):
    result = run("bias.py", tmp_path, op_case(), temperature=f"{27 + offset}")
    assert (result.returncode == 0) == passes


@pytest.mark.parametrize("change, message", [
    (lambda text: drop(text, "reference_ua"), "no value for reference_ua"),
    (lambda text: replace(text, "supply_ua", "abc"), "has no number"),
    (lambda text: replace(text, "segment_ohm", "nan"), "not a finite number"),
    (lambda text: replace(text, "segment_ohm", "-10"), "not positive"),
    (lambda text: text + "supply_v = 1.8\n", "printed twice"),
    (lambda text: drop(text, "vds_mv_core_sources_a"), "where the deck checks"),
    (lambda text: drop(text, "vdsat_mv_core_sources_a"), "has a Vds and no Vdsat"),
    (lambda text: drop(text, "output_ua_filter"), "no value for output_ua_filter"),
    (lambda text: drop(text, "output_v_preamp_first"), "no value for output_v_preamp_first"),
    (lambda text: replace(text, "injector_ua", "-1"), "not a magnitude"),
    (lambda text: "", "no value for"),
])
def test_a_bad_op_log_fails(tmp_path, change, message):
    result = run("bias.py", tmp_path, change(op_case()))
    assert result.returncode == 1
    assert message in result.stderr
    assert "headroom_mv" not in result.stdout


def test_op_without_a_log_or_temperature_fails(tmp_path):
    result = run("bias.py", tmp_path, op_case(), temperature=None)
    assert result.returncode == 1 and "SIGNOFF_TEMP is not set" in result.stderr
    (tmp_path / "run.log").unlink()
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, "benches/bias.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1 and "no ngspice output" in result.stderr


# Start-up post script

def startup_table(changes=None):
    """The case's table, with {run: function of (time, current)} applied to the current columns."""
    data = np.loadtxt(CASES / "startup_table.txt")
    for index, run_name in enumerate(bias_startup.RUNS):
        if changes and run_name in changes:
            data[:, 2 * index + 1] = changes[run_name](data[:, 0], data[:, 2 * index + 1])
    return "\n".join(" ".join(f"{value:.10e}" for value in row) for row in data) + "\n"


def startup_case():
    return (CASES / "startup.txt").read_text()


def test_startup_figures_of_the_case(tmp_path):
    result = run("bias_startup.py", tmp_path, startup_case(), table=startup_table())
    assert result.returncode == 0
    found = testing.figures(result.stdout)
    for run_name in bias_startup.RUNS:
        assert found[f"delay_us_{run_name}"] < 5
    assert found["delay_us_worst"] == max(found[f"delay_us_{run_name}"] for run_name in bias_startup.RUNS)


def late(at):
    """Hold the current at half its final value until a time in s."""
    return lambda time, current: np.where(time < at, current * 0.5, current)


@pytest.mark.parametrize("run_name, at", [("fast", 10e-6), ("zero", 20e-6)])
def test_startup_picks_the_slowest_run_in_either_order(tmp_path, run_name, at):
    result = run("bias_startup.py", tmp_path, startup_case(), table=startup_table({run_name: late(at)}))
    assert result.returncode == 0
    found = testing.figures(result.stdout)
    arrives = bias_startup_deck.ramp_time(run_name)
    data = np.loadtxt(CASES / "startup_table.txt")
    settled_at = data[data[:, 0] >= at][0, 0]
    assert found["delay_us_worst"] == pytest.approx((settled_at - arrives) * 1e6, abs=1e-6)
    assert f"slowest is the {run_name} run" in result.stderr


@pytest.mark.parametrize("factor, counted", [(1.0101, True), (1.0099, False)])
def test_a_step_just_past_the_band_counts(tmp_path, factor, counted):
    data = np.loadtxt(CASES / "startup_table.txt")
    index = int(np.argmin(np.abs(data[:, 0] - 10e-6)))
    final = np.mean(data[data[:, 0] >= data[-1, 0] - bias_startup.FINAL, 5])
    data[index, 5] = final * factor
    table = "\n".join(" ".join(f"{value:.10e}" for value in row) for row in data) + "\n"
    result = run("bias_startup.py", tmp_path, startup_case(), table=table)
    assert result.returncode == 0
    delay = testing.figures(result.stdout)["delay_us_zero"]
    assert (delay >= 10) == counted


@pytest.mark.parametrize("factor, passes", [(1.049, True), (1.051, False)])
def test_a_final_current_past_the_hand_figure_never_started(tmp_path, factor, passes):
    raw = values_of(startup_case())
    hand = bias.hand_ua(raw["temperature_c"], raw["segment_ohm"])
    scale = lambda time, current: current / np.mean(current[time >= time[-1] - bias_startup.FINAL]) * hand * factor
    result = run("bias_startup.py", tmp_path, startup_case(), table=startup_table({"slow": scale}))
    assert (result.returncode == 0) == passes
    if not passes:
        assert "never started" in result.stderr


@pytest.mark.parametrize("table, message", [
    (None, "no start-up table"),
    ("1 2 3\n4 5 x\n", "not a table of numbers"),
    ("0 1 0 1\n1 1 1 1\n", "4 columns where 6"),
    ("swapped", "the times do not rise"),
])
def test_a_bad_startup_table_fails(tmp_path, table, message):
    if table == "swapped":
        lines = startup_table().splitlines()
        lines[3], lines[4] = lines[4], lines[3]
        table = "\n".join(lines) + "\n"
    result = run("bias_startup.py", tmp_path, startup_case(), table=table)
    assert result.returncode == 1
    assert message in result.stderr


def test_a_current_still_moving_at_the_end_fails(tmp_path):
    jump = lambda time, current: np.where(time == time[-1], current * 1.03, current)
    result = run("bias_startup.py", tmp_path, startup_case(), table=startup_table({"fast": jump}))
    assert result.returncode == 1
    assert "still outside" in result.stderr


@pytest.mark.parametrize("change, message", [
    (lambda text: drop(text, "supply_arrives_us_slow"), "no value for supply_arrives_us_slow"),
    (lambda text: drop(text, "segment_ohm"), "no value for segment_ohm"),
    (lambda text: replace(text, "temperature_c", "85"), "the deck ran at 85 C"),
    (lambda text: replace(text, "supply_arrives_us_fast", "-1"), "not a time"),
])
def test_a_bad_startup_log_fails(tmp_path, change, message):
    result = run("bias_startup.py", tmp_path, change(startup_case()), table=startup_table())
    assert result.returncode == 1
    assert message in result.stderr


# Deck writers

@pytest.fixture(scope="module")
def parts():
    assert NETLIST.is_file(), "run make schematics first"
    return bias_deck.read(NETLIST)[1]


@pytest.fixture(scope="module")
def loads():
    assert PREAMP_NETLIST.is_file(), "run make schematics first"
    return bias_deck.receivers(PREAMP_NETLIST)


def test_op_passes_each_outputs_voltage_through(tmp_path):
    result = run("bias.py", tmp_path, op_case())
    assert result.returncode == 0
    found, raw = testing.figures(result.stdout), values_of(op_case())
    for output in block.OUTPUTS:
        name = f"output_v_{output.port.lower()}"
        assert found[name] == pytest.approx(raw[name], rel=1e-5)


def test_op_deck_checks_every_device_but_dummies_and_switches(parts):
    checked = bias_deck.checked(parts)
    names = {part.name for part in checked}
    print(f"  {len(checked)} of {sum(1 for part in parts if part.kind == 'mos')} MOS devices checked")
    assert not any("dummy" in name for name in names)
    assert not any(name.startswith(block.SWITCHES) for name in names)
    expected = [device for group in block.GROUPS if group.name not in block.SWITCHES
                for device in devices.expand(group) if device.kind == "mos" and "dummy" not in device.name]
    assert names == {device.name for device in expected}


def test_op_deck_prints_each_checked_device(parts, loads):
    text = bias_deck.deck(parts, loads)
    for part in bias_deck.checked(parts):
        assert f"print vds_mv_{part.name}" in text
        assert f"print vdsat_mv_{part.name}" in text
    assert "set num_threads=1" in text


def test_startup_deck_starts_from_the_zero_current_state(parts, loads):
    text = bias_startup_deck.deck(parts, loads)
    for net in block.ZERO_STATE_HIGH:
        assert f".ic v(xzero.{net.lower()})={{vdd}}" in text
    assert "pwl(0 0 1e-06 {vdd})" in text and "pwl(0 0 0.0001 {vdd})" in text


def test_deck_of_a_block_with_other_ports_fails(tmp_path):
    text = NETLIST.read_text().replace(".subckt fe_bias VDD VSS", ".subckt fe_bias VSS VDD", 1)
    (tmp_path / "fe_bias.spice").write_text(text)
    result = subprocess.run([sys.executable, "benches/bias_deck.py", str(tmp_path / "bias.sp"), "--netlist",
                             str(tmp_path / "fe_bias.spice")], cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout)
    assert result.returncode == 1
    assert "are not the block's" in result.stdout


def test_deck_without_the_reference_device_fails(parts, loads):
    with pytest.raises(bias_deck.DeckError, match="0 devices named core_sources_b"):
        bias_deck.deck([part for part in parts if part.name != "core_sources_b"], loads)


# Loads

def test_each_preamplifier_output_feeds_a_copy_of_its_reference_input(parts, loads):
    text = bias_deck.deck(parts, loads)
    for port, stage in bias_deck.RECEIVERS.items():
        node = f"{port.lower()}_dut"
        lines = [line for line in text.splitlines() if line.startswith("XM") and line.split()[0].endswith(f"_{node}")]
        print(f"  {port}: {len(lines)} devices of {stage}'s reference input")

        # Find the stacked diode on the port and the mirror unit's diode under it
        stack = [line for line in lines if line.startswith(f"XM{stage}_cascode_bias_")
                 and line.split()[1:4] == [f"{node}_input", f"{node}_input", f"{node}_bias"]]
        unit = [line for line in lines if line.startswith(f"XM{stage}_reference_")
                and line.split()[1:4] == [f"{node}_bias", f"{node}_bias", "0"]]
        assert stack and unit
        assert f"Vload_{node} {node} {node}_input 0" in text
        assert f"Eload_{node}" not in text
    assert "1e6 * i(vload_preamp_first_dut)" in text


def test_the_other_outputs_stay_at_half_the_supply(parts, loads):
    text = bias_deck.deck(parts, loads)
    for output in block.OUTPUTS:
        if output.port not in bias_deck.RECEIVERS:
            node = f"{output.port.lower()}_dut"
            assert f"Eload_{node} {node} 0 vdd 0 {bias_deck.LOAD:g}" in text
    assert bias_deck.LOAD == 0.5


def test_the_startup_deck_loads_every_instance_the_same_way(parts, loads):
    text = bias_startup_deck.deck(parts, loads)
    for name in ("fast", "slow", "zero"):
        assert f"Vload_vcm_buffer_{name} vcm_buffer_{name} vcm_buffer_{name}_input 0" in text
        assert f"Eload_filter_{name} filter_{name} 0 vdd_{name} 0 0.5" in text


def preamp_netlist(tmp_path, change):
    path = tmp_path / "fe_preamp.spice"
    path.write_text(change(PREAMP_NETLIST.read_text()))
    return path


def test_a_preamp_without_a_reference_group_fails(tmp_path):
    drop_stack = lambda text: re.sub(r"^XMsecond_cascode_bias_.*\n(\+.*\n)*", "", text, flags=re.MULTILINE)
    with pytest.raises(bias_deck.DeckError, match="has no second_cascode_bias"):
        bias_deck.receivers(preamp_netlist(tmp_path, drop_stack))


def test_a_reference_input_that_reaches_another_net_fails(tmp_path):
    rewire = lambda text: re.sub(r"^(XMbuffer_reference_2 )BUFFER_BIAS", r"\1BUFFER_TAIL", text, flags=re.MULTILINE)
    with pytest.raises(bias_deck.DeckError, match="reaches BUFFER_TAIL"):
        bias_deck.receivers(preamp_netlist(tmp_path, rewire))


def test_a_missing_preamp_netlist_fails(tmp_path):
    with pytest.raises(bias_deck.DeckError, match="no netlist of fe_preamp"):
        bias_deck.receivers(tmp_path / "fe_preamp.spice")


# Rows

def test_every_bias_row_runs_at_every_crossing():
    rows = [row for row in tomllib.loads(CONFIGURATION.read_text())["spec"] if row["name"].startswith("bias")]
    assert {row["figure"].split(".")[0] for row in rows} == {"bias", "bias_startup"}
    for row in rows:
        if row.get("corners"):
            continue
        assert row["at"] == {"temp": [-50, 27, 85], "vdd": [1.71, 1.8, 1.89]}
        assert row["cell"] == "fe_bias"
