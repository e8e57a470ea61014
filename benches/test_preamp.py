"""Preamplifier bench tests."""

import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from benches import preamp_deck, testing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "preamp"
CONFIGURATION = ROOT / "signoff" / "frontend.toml"


def run_post(bench, folder):
    """Run the post script as signoff does, in a run folder."""
    return testing.run_post("preamp.py", folder, [bench], timeout=120)


def copy_case(case, tmp_path):
    """Copy a case to a run folder, its ngspice output as run.log, which the project's ignore list leaves out."""
    folder = tmp_path / case
    shutil.copytree(CASES / case, folder)
    if (folder / "ngspice.out").is_file():
        (folder / "ngspice.out").rename(folder / "run.log")
    return folder


def case_figures(bench, case, tmp_path):
    """Copy a case to a run folder, run the post script on it and return its figures."""
    folder = copy_case(case, tmp_path)
    return testing.passed_figures(run_post(bench, folder))


def case_fails(bench, case, tmp_path, change=None):
    """Run the post script on a case, changed first where asked, and return its error output."""
    folder = copy_case(case, tmp_path)
    if change is not None:
        change(folder)
    result = run_post(bench, folder)
    assert result.returncode != 0, result.stdout
    print(result.stderr.strip())
    return result.stderr


def row(figure):
    """The one spec row of the configuration that holds this figure with no corner or crossing of its own."""
    rows = [spec for spec in tomllib.loads(CONFIGURATION.read_text())["spec"]
            if spec["figure"] == figure and "corners" not in spec and "at" not in spec and not spec.get("stretch")]
    assert len(rows) == 1, f"{figure}: {len(rows)} rows"
    return rows[0]


def holds(figure, value):
    spec = row(figure)
    return spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)


def test_every_bench_has_a_deck_a_post_script_and_rows():
    configuration = tomllib.loads(CONFIGURATION.read_text())
    benches = {bench["name"]: bench for bench in configuration["bench"]}
    for name in preamp_deck.DECKS:
        assert name in benches, f"{name} is not a bench of {CONFIGURATION}"
        assert benches[name]["deck"] == f"build/benches/{name}.sp"
        assert benches[name]["post"] == f"python3 benches/preamp.py {name.removeprefix('preamp_')}"
        assert any(spec["figure"].startswith(f"{name}.") for spec in configuration["spec"]), f"{name} has no row"


def test_gain_inside_every_row(tmp_path):
    figures = case_figures("gain", "gain_inside", tmp_path)
    assert figures["error_x5_pct"] == pytest.approx(1.9, abs=1e-6)
    assert figures["error_x40_pct"] == pytest.approx(-1.9, abs=1e-6)
    assert figures["overshoot_x5_pct"] == pytest.approx(9.9, abs=1e-6)
    for name in ("error_x5_pct", "error_x40_pct", "overshoot_x5_pct", "overshoot_x40_pct", "overshoot_first_pct"):
        assert holds(f"preamp_gain.{name}", figures[name]), name


@pytest.mark.parametrize("case, name, value", [
    ("gain_past_x5", "error_x5_pct", 2.1),
    ("gain_past_x40", "error_x40_pct", -2.1),
    ("gain_overshoot_past", "overshoot_x5_pct", 10.1),
    ("gain_reversed", "error_x40_pct", -200.0),
])
def test_gain_just_past_its_row(tmp_path, case, name, value):
    figures = case_figures("gain", case, tmp_path)
    assert figures[name] == pytest.approx(value, abs=1e-6)
    assert not holds(f"preamp_gain.{name}", figures[name])


def test_gain_fails_on_a_garbled_or_missing_waveform(tmp_path):
    def garble(folder):
        path = folder / "preamp_gain.dat"
        lines = path.read_text().splitlines()
        lines[3] = lines[3].replace("e-01", "e-0x", 1)
        path.write_text("\n".join(lines) + "\n")

    assert "not all numbers" in case_fails("gain", "gain_inside", tmp_path, garble)
    assert "no waveform file" in case_fails("gain", "gain_past_x5", tmp_path,
                                            lambda folder: (folder / "preamp_gain.dat").unlink())


def test_bandwidth_just_past_its_row(tmp_path):
    inside = case_figures("loop", "loop_inside", tmp_path)
    past = case_figures("loop", "loop_past", tmp_path)
    assert inside["bandwidth_first_mhz"] == pytest.approx(30.1, rel=2e-3)
    assert past["bandwidth_first_mhz"] == pytest.approx(29.9, rel=2e-3)
    assert holds("preamp_loop.bandwidth_first_mhz", inside["bandwidth_first_mhz"])
    assert not holds("preamp_loop.bandwidth_first_mhz", past["bandwidth_first_mhz"])


def test_bandwidth_fails_when_the_response_never_falls(tmp_path):
    def flatten(folder):
        path = folder / "preamp_loop.dat"
        rows = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
        path.write_text("".join(f"{x} 5 {x} 8 {x} 1\n" for x, *_ in rows))

    assert "stays above -3 dB" in case_fails("loop", "loop_inside", tmp_path, flatten)


def test_noise_integral_of_a_white_density_against_the_hand_figure(tmp_path):
    # A white density e through the Butterworth corner fc and 4 sin^2(pi f T_d) with fc T_d = 3:
    # the cosine term of 4 sin^2 = 2 - 2 cos(2 pi f T_d) integrates to e^(-2 pi fc T_d / sqrt 2), nothing,
    # so the power is 2 e^2 times the integral of 1 / (1 + (f/fc)^4), pi fc / (2 sqrt 2)
    figures = case_figures("noise", "noise_white", tmp_path)
    hand = 10e-9 * math.sqrt(math.pi * 30e6 / math.sqrt(2)) * 1e6
    print(f"white 10 nV/rtHz: {figures['integral_x40_uv']:.4f} uV against {hand:.4f} uV by hand")
    assert figures["integral_x40_uv"] == pytest.approx(hand, rel=0.005)
    assert figures["integral_x5_uv"] == pytest.approx(hand, rel=0.005)
    assert figures["density_x40_nv"] == pytest.approx(10.0, rel=1e-6)


def test_noise_integral_of_a_band_below_1_mhz_against_the_hand_figure(tmp_path):
    # Below 1 MHz the low-pass is flat and 4 sin^2 integrates to 2F - sin(2 pi F T_d) / (pi T_d):
    # 3.59 uV, against 6.97 uV with T_d of 200 ns and 2.54 or 5.08 uV for half or twice the power
    figures = case_figures("noise", "noise_band", tmp_path)
    band, delay = 1e6, 100e-9
    hand = 10e-9 * math.sqrt(2 * band - math.sin(2 * math.pi * band * delay) / (math.pi * delay)) * 1e6
    print(f"10 nV/rtHz below 1 MHz: {figures['integral_x40_uv']:.4f} uV against {hand:.4f} uV by hand")
    assert figures["integral_x40_uv"] == pytest.approx(hand, rel=0.02)


def test_flicker_corner_where_the_density_is_twice_its_floor(tmp_path):
    # Density 10 nV sqrt(1 + 20 kHz / f) is twice the floor at f = 20 kHz / 3, on a grid of 40 a decade
    figures = case_figures("noise", "noise_flicker", tmp_path)
    assert 20e3 / 3 * 10 ** (-1 / 40) <= figures["flicker_corner_x40_khz"] * 1e3 <= 20e3 / 3


def test_noise_fails_on_mismatched_or_garbled_sweeps(tmp_path):
    def shorten(folder):
        path = folder / "preamp_noise_output_x40.dat"
        path.write_text("\n".join(path.read_text().splitlines()[:-3]) + "\n")

    def garble(folder):
        path = folder / "preamp_noise_gain.dat"
        path.write_text(path.read_text().replace("4.000000000e+01", "nan", 1))

    assert "different frequencies" in case_fails("noise", "noise_white", tmp_path, shorten)
    assert "not finite" in case_fails("noise", "noise_band", tmp_path, garble)


@pytest.mark.parametrize("case, name, value", [
    ("spike_past_x40", "residue_x40_mv", 0.301),
    ("spike_past_x5", "residue_x5_mv", -0.301),
])
def test_spike_residue_just_past_its_row(tmp_path, case, name, value):
    figures = case_figures("spike", case, tmp_path)
    assert figures[name] == pytest.approx(value, abs=1e-6)
    assert not holds(f"preamp_spike.{name}", figures[name])


def test_restore_just_inside_and_past_its_row(tmp_path):
    inside = case_figures("restore", "restore_inside", tmp_path)["error_uv"]
    past = case_figures("restore", "restore_past", tmp_path)["error_uv"]
    assert inside == pytest.approx(99, abs=1e-6) and holds("preamp_restore.error_uv", inside)
    assert past == pytest.approx(101, abs=1e-6) and not holds("preamp_restore.error_uv", past)


def test_restore_fails_when_in_did_not_start_off(tmp_path):
    assert "started only" in case_fails("restore", "restore_unstarted", tmp_path)
    assert "no value for restore_start" in case_fails(
        "restore", "restore_inside", tmp_path,
        lambda folder: (folder / "run.log").write_text((folder / "run.log").read_text().replace("restore_start", "x")))


@pytest.mark.parametrize("case", ["buffer_x40_worse", "buffer_x5_worse"])
def test_buffer_impedance_takes_the_worse_gain_in_either_order(tmp_path, case):
    impedance = case_figures("buffer", case, tmp_path)["impedance_ohm"]
    assert impedance == 5.0
    assert not holds("preamp_buffer.impedance_ohm", impedance)


def test_buffer_fails_on_a_garbled_value(tmp_path):
    assert "has no number" in case_fails("buffer", "buffer_garbled", tmp_path)


@pytest.mark.parametrize("case", ["operating_last", "operating_first"])
def test_headroom_takes_the_least_margin_in_either_order(tmp_path, case):
    figures = case_figures("operating", case, tmp_path)
    assert figures["margin_mv"] == pytest.approx(49.9, abs=1e-6)
    assert not holds("preamp_operating.margin_mv", figures["margin_mv"])
    assert figures["power_mw"] == pytest.approx(1.2e-3 * 1.8 * 1e3, rel=1e-9)


def test_headroom_fails_on_a_missing_vdsat_or_an_empty_log(tmp_path):
    assert "missing for x5_mfirst_load_2" in case_fails("operating", "operating_missing", tmp_path)
    assert "no device operating points" in case_fails(
        "operating", "buffer_x5_worse", tmp_path)


def test_offset_figure_and_one_just_past_the_row(tmp_path):
    assert case_figures("offset", "offset", tmp_path)["output_mv"] == pytest.approx(50.0, abs=1e-9)
    past = case_figures("offset", "offset_past", tmp_path)["output_mv"]
    assert past == pytest.approx(-100.1, abs=1e-9)
    assert not holds("preamp_offset.output_mv", past)


def test_offset_spike_and_g40_fail_on_missing_or_garbled_input(tmp_path):
    def drop_reference(folder):
        path = folder / "run.log"
        path.write_text(path.read_text().replace("offset_reference", "reference"))

    def garble(folder):
        path = folder / "preamp_spike.dat"
        path.write_text(path.read_text().replace("e-02", "e-0z", 1))

    assert "no value for offset_reference" in case_fails("offset", "offset", tmp_path, drop_reference)
    assert "not all numbers" in case_fails("spike", "spike_past_x40", tmp_path, garble)
    assert "no waveform file" in case_fails("g40", "g40_past", tmp_path,
                                            lambda folder: (folder / "preamp_g40.dat").unlink())


def test_g40_figures(tmp_path):
    figures = case_figures("g40", "g40_past", tmp_path)
    assert figures["error_to_x40_mv"] == pytest.approx(1.001, abs=1e-6)
    assert figures["error_to_x5_mv"] == pytest.approx(-0.5, abs=1e-6)
    assert not holds("preamp_g40.error_to_x40_mv", figures["error_to_x40_mv"])
    assert holds("preamp_g40.error_to_x5_mv", figures["error_to_x5_mv"])


def test_post_script_fails_without_a_run_folder():
    result = testing.run_without_folder("preamp.py", ["gain"])
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


def test_cases_equal_their_writer(tmp_path):
    # Write the cases into a copy and compare, so that a changed case is a changed writer
    copy = tmp_path / "cases"
    shutil.copytree(CASES, copy)
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    subprocess.run([sys.executable, str(copy / "write_cases.py")], check=True, capture_output=True, timeout=60,
                   env=environment)
    for path in sorted(CASES.rglob("*")):
        if path.is_file() and path.suffix != ".py" and "__pycache__" not in path.parts:
            assert (copy / path.relative_to(CASES)).read_text() == path.read_text(), path.name
