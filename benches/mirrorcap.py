"""Current mirror capacitance match."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import common, mirror_deck  # noqa: E402
from benches.common import BenchError  # noqa: E402
from cells import table  # noqa: E402

FREQUENCY = 1e6

# Hold the units' nodes where the ratio bench puts them
LEVEL = mirror_deck.LEVEL

# Match a capacitance line with any value, so that a garbled value is caught
FIGURE = re.compile(r"^\s*(cap_ff_(?:x|y\d+)_\w+)\s*=\s*(.*?)\s*$", re.IGNORECASE)

# Read a SPICE value with its scale letter
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt]?)[a-z]*", re.IGNORECASE)
SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

# Match the lines of a failed ngspice run
ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|too (few|many) parameters", re.IGNORECASE | re.MULTILINE)


def matched(mirror):
    """The units' nodes of one cell: X of the input unit, then Y1 to YN of the output units."""
    return ("X",) + tuple(f"Y{unit}" for unit in range(1, mirror.ratio + 1))


def spice_number(word):
    """Return the value of a SPICE number with its scale letter, or None."""
    match = NUMBER.fullmatch(word)
    if not match:
        return None
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def read_subcircuits(path):
    """Return {name in lower case: (ports, [element lines])} of a netlist, with continuations joined."""
    if not path.is_file():
        raise BenchError(f"no netlist {path}")
    try:
        text = path.read_text()
    except UnicodeDecodeError as problem:
        raise BenchError(f"{path}: not a text file ({problem})") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, name = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise BenchError(f"{path}: .subckt {words[1]} inside {name}")
            name = words[1].lower()
            if name in found:
                raise BenchError(f"{path}: {words[1]} is defined twice")
            found[name] = ([port.upper() for port in words[2:] if "=" not in port], [])
        elif keyword == ".ends":
            name = None
        elif name is not None:
            found[name][1].append(line)
    return found


def piece_of(node, net):
    """Whether a node is the net or one of its resistor pieces, NET__*."""
    node = node.upper()
    return node == net or node.startswith(net + "__")


def nodes_of(lines):
    """Every node named on the element lines of a subcircuit, in upper case."""
    found = set()
    for line in lines:
        words = line.split()
        if words[0][0] in "CcRrXxMmDd":
            found.update(word.upper() for word in words[1:] if "=" not in word)
    return found


def wiring(cell, lines, net, path):
    """Return the sum of the capacitors between a net and any other net, in fF."""
    total = 0.0
    for line in lines:
        words = line.split()
        if words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise BenchError(f"{path}: {cell}: unread capacitor line '{line}'")
        first, second = piece_of(words[1], net), piece_of(words[2], net)
        if first == second:
            continue
        value = spice_number(words[3])
        if value is None or not math.isfinite(value) or value < 0:
            raise BenchError(f"{path}: {cell}: capacitor value '{words[3]}' of '{line}' is not a capacitance")
        total += value * 1e15
    return total


def check_cell(cell, mirror, subcircuits, path):
    """Return the element lines of one cell, which must have the mirror's ports and every unit's node."""
    if cell.lower() not in subcircuits:
        raise BenchError(f"{path}: no subcircuit {cell}")
    ports, lines = subcircuits[cell.lower()]
    if tuple(ports) != mirror_deck.PORTS:
        raise BenchError(f"{path}: {cell} has ports {' '.join(ports)}, not {' '.join(mirror_deck.PORTS)}")
    present = nodes_of(lines)
    absent = [net for net in matched(mirror) if net not in present]
    if absent:
        raise BenchError(f"{path}: {cell} has no net {' or '.join(absent)}; label every unit's node")
    return lines


def probe_netlist(cells, subcircuits):
    """Copies of the cells with every unit's node brought out as a port."""
    lines = []
    for cell, mirror in cells.items():
        lines.append(f".subckt {cell}_probe {' '.join(mirror_deck.PORTS + matched(mirror))}")
        lines += subcircuits[cell.lower()][1]
        lines += [".ends", ""]
    return "\n".join(lines)


def levels(mirror, vdd):
    """DC level of each port and each unit's node, every device off and every cascode's drain alike."""
    rail = 0.0 if mirror.kind == "nfet" else vdd
    inner = LEVEL if mirror.kind == "nfet" else vdd - LEVEL
    return {**{port: rail for port in mirror_deck.PORTS}, **{net: inner for net in matched(mirror)}}


def deck(cells, header, probes, vdd):
    """The AC deck: one copy of each cell, and one run for each unit's node with that node driven.

    Run k drives the k-th node of every cell that has one. One run with
    a copy of each cell for each node would solve a circuit N + 1 times
    the size.
    """
    lines = [
        "Capacitance of the current mirror's matched nets",
        f".include {header}",
        f".include {probes}",
    ]
    for cell, mirror in cells.items():
        name = cell.lower()
        ports = mirror_deck.PORTS + matched(mirror)
        lines += ["", f"* {cell}, 1:{mirror.ratio}"]
        lines.append(f"X{name} {' '.join(f'n_{name}_{port.lower()}' for port in ports)} {cell}_probe")
        for port, level in levels(mirror, vdd).items():
            lines.append(f"V{name}_{port.lower()} n_{name}_{port.lower()} 0 dc {level:g} ac 0")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set noaskquit",
        "set numdgt=10",
    ]

    # Drive the next node of each cell, and reverse the driving source's
    # current, which ngspice counts flowing into the net
    runs = max(len(matched(mirror)) for mirror in cells.values())
    for run in range(runs):
        driven = {cell: matched(mirror)[run] for cell, mirror in cells.items() if run < len(matched(mirror))}
        for cell, mirror in cells.items():
            if 0 < run <= len(matched(mirror)):
                lines.append(f"alter @v{cell.lower()}_{matched(mirror)[run - 1].lower()}[acmag]=0")
        for cell, net in driven.items():
            lines.append(f"alter @v{cell.lower()}_{net.lower()}[acmag]=1")
        lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", "let hertz = real(frequency)"]
        for cell, net in driven.items():
            figure = f"cap_ff_{net.lower()}_{cell}"
            lines.append(f"let {figure} = -imag(i(v{cell.lower()}_{net.lower()})) / (2 * pi * hertz) * 1e15")
            lines.append(f"print {figure}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_capacitances(path):
    """Return {figure: fF} of the deck's output, refusing a garbled, non-positive or repeated value."""
    return common.read_figures(path, FIGURE, positive=("",), meaning="a positive capacitance")


def simulate(folder, cells, subcircuits, header, vdd):
    """Run the AC deck in the folder and return its capacitances."""
    probes = folder / "mirrorcap_cells.spice"
    probes.write_text(probe_netlist(cells, subcircuits))
    path = folder / "mirrorcap.sp"
    path.write_text(deck(cells, header, probes, vdd))
    log = folder / "mirrorcap_run.txt"
    print(f"mirrorcap: running ngspice on {path}", file=sys.stderr)
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as problem:
        raise BenchError(f"ngspice did not finish: {problem}") from None
    log.write_text(done.stdout + done.stderr)
    errors = ERROR.findall(done.stdout + done.stderr)
    if done.returncode != 0 or errors:
        lines = [line for line in log.read_text().splitlines() if ERROR.search(line)]
        raise BenchError(f"ngspice failed (exit {done.returncode}) on {path}: {'; '.join(lines[:3]) or 'see ' + str(log)}")
    return read_capacitances(log)


def mismatch_pct(first, second):
    """Return 100 |first - second| / their mean."""
    return 100 * abs(first - second) / ((first + second) / 2)


def cell_figures(cell, mirror, lines, measured, netlist, log):
    """Return the printed figures of one cell: each node's capacitance, and X against each output unit's node."""
    figures = {}
    for kind, values in (("cap", measured), ("wiring", {})):
        totals = {}
        for net in matched(mirror):
            if kind == "cap":
                name = f"cap_ff_{net}_{cell}".lower()
                if name not in values:
                    raise BenchError(f"{log}: {cell}: no value for {name}")
                totals[net] = values[name]
            else:
                totals[net] = wiring(cell, lines, net, netlist)
                if totals[net] <= 0:
                    raise BenchError(f"{netlist}: {cell}: no capacitor on {net}")
            figures[f"{kind}_ff_{net.lower()}_{cell}"] = totals[net]

        # Compare X with every output unit's node and keep the worst
        prefix = "" if kind == "cap" else "wiring_"
        mismatches = {net: mismatch_pct(totals["X"], totals[net]) for net in matched(mirror)[1:]}
        for net, value in mismatches.items():
            figures[f"{prefix}mismatch_pct_{net.lower()}_{cell}"] = value
        figures[f"{prefix}mismatch_pct_{cell}"] = max(mismatches.values())
    return figures


def environment(name, given):
    """A command line value, or else signoff's variable, which must be set."""
    if given:
        return given
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise BenchError(f"SIGNOFF_{name} is not set and no --{name.lower()} was given")
    return value


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Print the capacitance match of each mirror cell's unit nodes.")
    parser.add_argument("--netlist", help="extracted cells (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--header", help="models and parameters (default: $SIGNOFF_HEADER)")
    parser.add_argument("--dir", help="folder to run in (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", help="supply in V (default: $SIGNOFF_VDD)")
    parser.add_argument("--table", default=str(table.TABLE), help="cell table")
    parser.add_argument("--cell", action="append", help="one cell only (repeatable)")
    options = parser.parse_args(arguments)
    try:
        # Resolve the paths, since ngspice runs in the folder
        netlist = Path(environment("NETLIST", options.netlist)).resolve()
        header = Path(environment("HEADER", options.header)).resolve()
        folder = Path(environment("DIR", options.dir)).resolve()
        word = environment("VDD", options.vdd)
        try:
            vdd = float(word)
        except ValueError:
            vdd = math.nan
        if not vdd > 0 or not math.isfinite(vdd):
            raise BenchError(f"the supply {word} is not a positive voltage")
        if not header.is_file():
            raise BenchError(f"no header {header}")

        # Take every mirror cell of the table, or those asked for
        cells = mirror_deck.mirror_cells(options.table)
        if options.cell:
            unknown = [cell for cell in options.cell if cell not in cells]
            if unknown:
                raise BenchError(f"not a mirror cell of the table: {', '.join(unknown)}")
            cells = {cell: cells[cell] for cell in options.cell}

        # Check each cell in the netlist before simulating any
        subcircuits = read_subcircuits(netlist)
        lines = {cell: check_cell(cell, mirror, subcircuits, netlist) for cell, mirror in cells.items()}

        # Measure and compute every figure before printing any
        measured = simulate(folder, cells, subcircuits, header, vdd)
        figures = {}
        for cell, mirror in cells.items():
            figures.update(cell_figures(cell, mirror, lines[cell], measured, netlist, folder / "mirrorcap_run.txt"))
    except (BenchError, table.TableError) as problem:
        print(f"mirrorcap: FAIL: {problem}", file=sys.stderr)
        return 1

    # Print the figures
    print(f"mirrorcap: {len(cells)} cells from {netlist}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
