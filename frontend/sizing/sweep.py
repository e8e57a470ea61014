"""gm/ID table generator."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit

COMMAND = "python3 -m frontend.sizing.sweep (make tables)"

COLUMNS = (
    "l_um", "vgs_v", "gm_id_per_v", "id_per_w_ua_per_um", "gm_gds",
    "ft_ghz", "cgg_per_w_ff_per_um", "vdsat_v",
)

# Save these operating-point parameters at each sweep point.
# The sum of dQg/dVg and the three overlap capacitances is the gate capacitance
# that an AC run measures. The model's own cgg parameter falls short of it by up
# to 15 % at L 0.5 um and |Vgs| 0.9 V for three of the four devices.
PARAMETERS = ("id", "gm", "gds", "vdsat", "qg", "cgso", "cgdo", "cgbo")

# Match a number as ngspice's wrdata prints it
NUMBER = re.compile(r"^[-+]?\d+\.\d+e[-+]\d+$")


class SweepError(Exception):
    pass


def instance(device, index):
    return f"x{device.name}_{index}"


def vector(device, index, parameter):
    return f"@m.{instance(device, index)}.m{device.model}[{parameter}]"


def library():
    """Return the kit library's path, or raise SweepError."""
    if not os.environ.get("PDK_ROOT"):
        raise SweepError("PDK_ROOT is not set")
    return os.path.expandvars(kit.LIBRARY)


def deck(corner, output):
    """Return the ngspice deck that sweeps every device of the tables at one corner."""
    lines = [
        f"* gm/ID sweep at {corner.name}",
        f".lib {library()} {corner.process}",
        f".temp {corner.temperature}",
        "",
        "* Sweep the nfet gates up and the pfet gates down, with sources and bodies at 0",
        "vgate gate_n 0 dc 0",
        "egate gate_p 0 gate_n 0 -1",
        f"vdrain drain_n 0 dc {corner.vds:.4f}",
        f"vdrain_p drain_p 0 dc {-corner.vds:.4f}",
    ]
    saved = []
    for device in kit.DEVICES:
        side = "n" if device.polarity > 0 else "p"
        for index, length in enumerate(device.lengths):
            lines.append(f"{instance(device, index)} drain_{side} gate_{side} 0 0 {device.model} "
                         f"w={kit.WIDTH:g} l={length:g} nf=1")
            saved += [vector(device, index, parameter) for parameter in PARAMETERS]

    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
    ]
    lines += [f"save {name}" for name in saved]

    # Sweep one step past each end, so that dQg/dVg has a central difference at both
    lines += [
        f"dc vgate {-kit.STEP:g} {(corner.points + 1) * kit.STEP:.4f} {kit.STEP:g}",
        f"wrdata {output} " + " ".join(saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(corner, folder):
    """Write and run the deck of one corner, and return the path of its sweep data."""
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"sweep_{corner.name}.sp"
    output = folder / f"sweep_{corner.name}.txt"
    log = folder / f"sweep_{corner.name}.out"
    output.unlink(missing_ok=True)
    deck_path.write_text(deck(corner, output.name))
    print(f"sweep: {corner.name}: running ngspice", flush=True)
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT, timeout=600)
    text = log.read_text(errors="replace")
    problems = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit status {result.returncode}"
        raise SweepError(f"{deck_path}: ngspice failed: {detail} (see {log})")
    if not output.is_file():
        raise SweepError(f"{deck_path}: ngspice wrote no {output.name} (see {log})")
    print(f"sweep: {corner.name}: done", flush=True)
    return output


def read_sweep(path, corner):
    """Return {(device name, length): {parameter: list}} and the swept Vgs from wrdata output."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as problem:
        raise SweepError(f"{path}: cannot read: {problem}") from None
    if not lines:
        raise SweepError(f"{path}: empty")

    # Check the header against the deck's vectors
    expected = ["v-sweep"]
    for device in kit.DEVICES:
        for index, _ in enumerate(device.lengths):
            expected += [vector(device, index, parameter).lower() for parameter in PARAMETERS]
    header = lines[0].split()
    if header != expected:
        missing = [name for name in expected if name not in header]
        detail = f"missing {missing[0]}" if missing else "columns in another order"
        raise SweepError(f"{path}:1: not the sweep's header ({detail})")

    # Read each row, every value a finite number
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(expected):
            raise SweepError(f"{path}:{number}: {len(words)} values, expected {len(expected)}")
        if not all(NUMBER.match(word) for word in words):
            bad = next(word for word in words if not NUMBER.match(word))
            raise SweepError(f"{path}:{number}: not a number: '{bad}'")
        values = [float(word) for word in words]
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}:{number}: a value is not finite")
        rows.append(values)

    # Check the swept Vgs against the grid, one step past each end
    grid = [round((step - 1) * kit.STEP, 6) for step in range(corner.points + 3)]
    if len(rows) != len(grid):
        raise SweepError(f"{path}: {len(rows)} sweep points, expected {len(grid)}")
    for number, (row, vgs) in enumerate(zip(rows, grid), 2):
        if abs(row[0] - vgs) > 1e-9:
            raise SweepError(f"{path}:{number}: swept Vgs {row[0]:g}, expected {vgs:g}")

    curves = {}
    column = 1
    for device in kit.DEVICES:
        for length in device.lengths:
            curves[device.name, length] = {
                parameter: [row[column + offset] for row in rows]
                for offset, parameter in enumerate(PARAMETERS)}
            column += len(PARAMETERS)
    return grid, curves


def significant(value):
    """Format a number to the tables' significant digits."""
    text = f"{value:.{kit.DIGITS}g}"
    return "0" if text in ("0", "-0") else text


def table_rows(path, grid, curve, length):
    """Return the table rows of one device and length, from Vgs 0 to the supply."""
    rows = []
    step = 2 * kit.STEP
    for point in range(1, len(grid) - 1):
        vgs = grid[point]
        current = abs(curve["id"][point])
        gm = curve["gm"][point]
        gds = curve["gds"][point]
        where = f"{path}: l={length:g} um, Vgs={vgs:g} V"
        if current <= 0 or gm <= 0 or gds <= 0:
            raise SweepError(f"{where}: id {current:g}, gm {gm:g}, gds {gds:g}; not all positive")

        # Add the overlap capacitances to the central difference of the gate charge
        charge = curve["qg"]
        intrinsic = abs(charge[point + 1] - charge[point - 1]) / step
        cgg = intrinsic + abs(curve["cgso"][point]) + abs(curve["cgdo"][point]) + abs(curve["cgbo"][point])
        if cgg <= 0:
            raise SweepError(f"{where}: gate capacitance {cgg:g}, not positive")

        values = (
            length, vgs, gm / current, current / kit.WIDTH * 1e6, gm / gds,
            gm / (2 * math.pi * cgg) * 1e-9, cgg / kit.WIDTH * 1e15, abs(curve["vdsat"][point]),
        )
        rows.append(",".join(significant(value) for value in values))
    return rows


def write_table(path, device, corner, rows):
    """Write one device's table at one corner."""
    heading = (
        f"# generated by {COMMAND} from the sky130A kit's ngspice models\n"
        f"# {device.name} at {corner.name} ({corner.process}, {corner.vdd:.2f} V, {corner.temperature:g} C), "
        f"W {kit.WIDTH:g} um, nf 1, Vds {corner.vds:.3f} V, body at source, "
        f"pfet voltages as magnitudes\n"
    )
    path.write_text(heading + ",".join(COLUMNS) + "\n" + "\n".join(rows) + "\n")


def build(folder, jobs):
    """Run every corner's sweep and write every table into folder."""
    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / "sweep"
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outputs = list(pool.map(lambda corner: run(corner, raw), kit.CORNERS))
    for corner, output in zip(kit.CORNERS, outputs):
        grid, curves = read_sweep(output, corner)
        for device in kit.DEVICES:
            rows = []
            for length in device.lengths:
                rows += table_rows(output, grid, curves[device.name, length], length)
            path = folder / f"{device.name}_{corner.name}.csv"
            write_table(path, device, corner, rows)
            print(f"sweep: wrote {path}", flush=True)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Sweep the kit's transistors and write the gm/ID tables.")
    parser.add_argument("folder", help="folder for the tables, e.g. build/tables")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice runs at once")
    options = parser.parse_args(arguments)
    started = time.process_time()
    try:
        build(Path(options.folder), options.jobs)
    except (SweepError, subprocess.TimeoutExpired, OSError) as problem:
        print(f"sweep: FAIL: {problem}")
        return 1
    children = os.times()
    seconds = time.process_time() - started + children.children_user + children.children_system
    print(f"sweep: {len(kit.DEVICES) * len(kit.CORNERS)} tables in {seconds:.1f} CPU-seconds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
