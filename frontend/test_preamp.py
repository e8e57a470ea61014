"""Preamplifier sizing and schematic tests."""

import cmath
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from benches import preamp_deck
from cells import schematic
from frontend.schematic import fe_preamp
from frontend.sizing import Tables, preamp

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "frontend" / "fe_preamp.spice"

# Frequencies of the comparison in Hz: the loop's single-pole region, and the white floor
LOOP_POINT = 2e6
NOISE_POINT = 10e6


@pytest.fixture(scope="module")
def design():
    return preamp.design(Tables(ROOT / "frontend" / "tables"))


def test_committed_schematic_equals_a_fresh_drawing(tmp_path):
    drawn = tmp_path / "fe_preamp.sch"
    assert fe_preamp.main([str(drawn)]) == 0
    committed = ROOT / "frontend" / "schematic" / "fe_preamp.sch"
    assert drawn.read_text() == committed.read_text(), f"draw again: {fe_preamp.COMMAND}"


def test_every_group_is_a_primitive_and_every_device_a_kit_device(design):
    for group in design.groups:
        assert group.primitive in schematic.WRITERS, group.name
    assert NETLIST.is_file(), "run make schematics"
    lines = [line for line in NETLIST.read_text().splitlines() if line and line[0] not in "*+."]
    assert lines, "the netlist holds no device"
    for line in lines:
        words = line.split()
        assert words[0][0] in "xX", f"{words[0]} is not a kit subcircuit"
        assert any(word.startswith("sky130_fd_pr__") for word in words), f"{words[0]} is not a kit device"


DRAW = """lappend auto_path {root}
package require crispcells
set failed 0
foreach {{name procedure options}} {{{groups}}} {{
    load group_$name
    if {{[catch {{crispcells::$procedure {{*}}$options}} problem]}} {{
        puts "FAIL $name: $problem"
        incr failed
    }} else {{
        puts "ok $name"
    }}
}}
puts "drawn with $failed failed"
quit -noprompt
"""


def test_every_group_is_drawn_by_its_primitive(design, tmp_path):
    # Draw each distinct group once in Magic, so that every option lies in its primitive's range
    distinct = {}
    for group in design.groups:
        distinct.setdefault((group.primitive, group.options), group.name)
    groups = " ".join(f"{name} {primitive} {{{options}}}" for (primitive, options), name in distinct.items())
    script = tmp_path / "draw.tcl"
    script.write_text(DRAW.format(root=ROOT, groups=groups))
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd=tmp_path,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=900)
    failures = [line for line in result.stdout.splitlines() if line.startswith("FAIL")]
    print(f"magic drew {len(distinct)} distinct groups: exit {result.returncode}, {len(failures)} failed")
    assert "drawn with 0 failed" in result.stdout, "\n".join(failures) or result.stdout[-2000:]


def test_port_order_of_the_netlist(design):
    header = next(line for line in NETLIST.read_text().splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == list(preamp.PORTS)


def test_restore_cells_from_the_slow_cold_resistance():
    # 65 ns of restore takes IN from 20 mV to 0.1 mV with a time constant of 65 / ln 200 = 12.3 ns,
    # 613 Ohm on 20 pF, so two pairs of lvt devices of 516 Ohm, each 1.43 times slower in the block
    assert preamp.restore_cells() == 2


def test_a_gain_of_the_wrong_kind_is_refused():
    with pytest.raises(ValueError, match="no gain x8"):
        preamp.Group("pair", "pair", "", {}, "", ("x8",))


def run(tmp_path, name, lines):
    deck = tmp_path / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    print(f"ngspice {name}: exit {result.returncode}")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def values(text, pattern):
    return {match.group(1): float(match.group(2)) for match in re.finditer(pattern, text, re.MULTILINE)}


@pytest.fixture(scope="module")
def simulation(tmp_path_factory):
    """gm of the x5 pair, its closed-loop response and the noise of each device at tt, IN held by 10 MOhm.

    The noise run's last argument asks ngspice for each device's share.
    """
    assert NETLIST.is_file(), "run make schematics"
    folder = tmp_path_factory.mktemp("preamp")
    lines = preamp_deck.header("Preamplifier sizing check", str(NETLIST), "tt")
    lines += preamp_deck.source("x40", gain="x40", restore="open", hold=True, spike=False)
    device = "@m.xdut_x40.xmfirst_input_3.msky130_fd_pr__nfet_01v8"
    lines += preamp_deck.control([
        "op",
        f"print {device}[gm]",
        f"ac lin 1 {LOOP_POINT:g} {LOOP_POINT:g}",
        "let stage = (v(xdut_x40.first_out) - v(reference_x40)) / (v(in_x40) - v(reference_x40))",
        "print real(stage) imag(stage)",
        f"noise v(out_x40, reference_x40) vccd_x40 lin 1 {NOISE_POINT:g} {NOISE_POINT:g} 1",
        "setplot noise1",
        "print all",
        f"ac lin 1 {NOISE_POINT:g} {NOISE_POINT:g}",
        "let chain = mag((v(out_x40) - v(reference_x40)) / v(in_x40))",
        "print chain",
    ])
    return run(folder, "sizing", lines)


def test_pair_gm_against_the_sized_schematic(design, simulation):
    simulated = float(re.search(r"^@m\S+\[gm\] = (\S+)", simulation, re.MULTILINE).group(1))
    print(f"x5 pair gm: sized {design.first.gm * 1e3:.4g} mS, simulated {simulated * 1e3:.4g} mS")
    assert simulated == pytest.approx(design.first.gm, rel=0.10)


def test_gain_bandwidth_against_the_sized_schematic(design, simulation):
    real = float(re.search(r"^real\(stage\) = (\S+)", simulation, re.MULTILINE).group(1))
    imaginary = float(re.search(r"^imag\(stage\) = (\S+)", simulation, re.MULTILINE).group(1))
    closed = complex(real, imaginary)

    # Open the loop: A = H / (1 - H/5), and A f is the gain-bandwidth where one pole acts
    open_loop = closed / (1 - closed / 5)
    simulated = abs(open_loop) * LOOP_POINT
    predicted = preamp.drawn_bandwidth(design.first)
    print(f"x5 stage gain-bandwidth: sized {predicted / 1e6:.4g} MHz, simulated {simulated / 1e6:.4g} MHz, "
          f"phase {math.degrees(cmath.phase(open_loop)):.1f} deg")
    assert simulated == pytest.approx(predicted, rel=0.10)


def test_noise_density_against_the_sized_schematic(design, simulation):
    # Sum the channel noise of the x5 pair and its load at the output and refer it to IN by the gain there
    contributions = values(simulation, r"^onoise\.m\.xdut_x40\.xm(first_(?:input|load)_\d+)\.\S+\.id = (\S+)")
    assert contributions, "no channel noise of the x5 pair or its load"
    chain = float(re.search(r"^chain = (\S+)", simulation, re.MULTILINE).group(1))
    simulated = math.sqrt(sum(value ** 2 for value in contributions.values())) / chain
    print(f"x5 pair and load: sized {design.first.noise * 1e9:.3g} nV/rtHz, simulated {simulated * 1e9:.3g} "
          f"nV/rtHz from {', '.join(sorted(contributions))}")
    assert simulated == pytest.approx(design.first.noise, rel=0.10)
