"""gm/ID sizing command."""

import argparse
import sys
from pathlib import Path

from . import bias, kit, preamp
from .size import FINGER_LIMIT, SizingError, size
from .table import Tables

ROOT = Path(__file__).resolve().parent.parent.parent
TABLES = ROOT / "frontend" / "tables"

def bias_table(tables):
    """Print the bias block's sized devices at every corner, check its groups and return the exit status."""
    print(f"sizing: fe_bias devices from {tables.folder}")
    print("| device | kit device | W (um) | L (um) | fingers | corner | ID (uA) | gm/ID (1/V) "
          "| Vgs (V) | Vdsat (V) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    sized = {}
    for budget in bias.DEVICES:
        try:
            device = size(tables, budget.device, budget.current, budget.length, gm_id=budget.gm_id, step=budget.step)
        except SizingError as problem:
            print(f"sizing: FAIL: {budget.name}: {problem}")
            return 1
        sized[budget.name] = device
        for index, corner in enumerate(kit.CORNERS):
            point = device.points[corner.name]
            first = (f"{budget.name} | {budget.device} | {device.width:g} | {device.length:g} | "
                     f"{device.fingers} x {device.finger_width:g}" if index == 0 else " | | | |")
            print(f"| {first} | {corner.name} | {point.current * 1e6:.2f} | {point.gm_id:.1f} "
                  f"| {point.vgs:.3f} | {point.vdsat:.3f} |")

    # Name the largest Vdsat of each device, which the headroom bench must cover
    print()
    for name, device in sized.items():
        corner, vdsat = max(((corner, point.vdsat) for corner, point in device.points.items()),
                            key=lambda each: each[1])
        print(f"sizing: {name}: largest Vdsat {vdsat * 1e3:.0f} mV at {corner}")

    # Check that every group draws its sized devices
    problems = [problem for group in bias.GROUPS for problem in bias.mismatches(group, sized)]
    for problem in problems:
        print(f"sizing: FAIL: {problem}")
    if problems:
        return 1
    print(f"sizing: {sum(1 for group in bias.GROUPS if group.sized_by)} groups draw their sized devices")
    return 0


def device_table(tables, options):
    """Print one device's size and its point at every corner, and return the exit status."""
    try:
        sized = size(tables, options.device, options.current, options.length, gm_id=options.gm_id,
                     gm=options.gm, vdsat=options.vdsat, finger_limit=options.finger_limit)
    except SizingError as problem:
        print(f"sizing: FAIL: {problem}")
        return 1
    print(f"{sized.device}: W {sized.width:g} um, L {sized.length:g} um, "
          f"{sized.fingers} fingers of {sized.finger_width:g} um")
    print("| corner | ID (uA) | gm/ID (1/V) | gm (uS) | gds (uS) | Cgg (fF) | fT (GHz) | Vdsat (V) | Vgs (V) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner in kit.CORNERS:
        point = sized.points[corner.name]
        print(f"| {corner.name} | {point.current * 1e6:.3g} | {point.gm_id:.1f} | {point.gm * 1e6:.3g} "
              f"| {point.gds * 1e6:.3g} | {point.cgg * 1e15:.3g} | {point.ft * 1e-9:.3g} "
              f"| {point.vdsat:.3f} | {point.vgs:.3f} |")
    return 0


def preamp_table(tables):
    """Print the preamplifier's stages and groups with the figures that the sizing predicts."""
    try:
        design = preamp.design(tables)
    except preamp.SizingError as problem:
        print(f"sizing: FAIL: {problem}")
        return 1
    print(f"sizing: fe_preamp from {tables.folder}")
    print("| stage | pair gm (mS) | pair and load noise (nV/rtHz) | Miller capacitor (pF) | nulling resistor (Ohm) "
          "| A2 | gain-bandwidth (MHz) |")
    print("|---|---|---|---|---|---|---|")
    for stage in (design.first, design.second, design.buffer):
        units, side = preamp.capacitor_units(stage.compensation)
        print(f"| {stage.name} | {stage.gm * 1e3:.3g} | {stage.noise * 1e9:.3g} "
              f"| {units * preamp.mim(side) * 1e12:.3g} | {stage.zero:.0f} | {stage.second_gain:.3g} "
              f"| {preamp.drawn_bandwidth(stage) / 1e6:.0f} |")
    print()
    print(f"sizing: white density at IN at x40 {design.noise_x40() * 1e9:.3g} nV/rtHz; "
          f"the plan's 4 nV/rtHz a front would take {preamp.noise_tail(preamp.NOISE_DENSITY) * 1e6:.0f} uA "
          f"a tail against the drawn {preamp.FIRST_TAIL * preamp.REFERENCE_CURRENT * 1e6:.0f} uA")
    print(f"sizing: strings {design.first_string:.0f} Ohm and {design.second_string:.0f} Ohm, VCM filter "
          f"{design.filter_resistance / 1e3:.0f} kOhm and {design.filter_capacitance * 1e12:.3g} pF, corner "
          f"{1 / (2 * 3.141592653589793 * design.filter_resistance * design.filter_capacitance) / 1e3:.1f} kHz, "
          f"{design.switches} restore pairs")
    print()
    print("| group | primitive | options |")
    print("|---|---|---|")
    for group in design.groups:
        print(f"| {group.name} | {group.primitive} | {group.options} |")
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m frontend.sizing",
                                     description="Size devices from the gm/ID tables.")
    parser.add_argument("--tables", default=str(TABLES), help="folder of the tables")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bias", help="size the bias block's devices")
    commands.add_parser("preamp", help="size the preamplifier")
    one = commands.add_parser("device", help="size one device")
    one.add_argument("device", help="kit device, e.g. nfet_01v8")
    one.add_argument("--current", type=float, required=True, help="drain current in A")
    one.add_argument("--length", type=float, required=True, help="L in um")
    budget = one.add_mutually_exclusive_group(required=True)
    budget.add_argument("--gm-id", type=float, help="gm/ID in 1/V")
    budget.add_argument("--gm", type=float, help="gm in S")
    budget.add_argument("--vdsat", type=float, help="Vdsat in V")
    one.add_argument("--finger-limit", type=float, default=FINGER_LIMIT, help="widest finger in um")
    options = parser.parse_args(arguments)

    tables = Tables(options.tables)
    if options.command == "bias":
        return bias_table(tables)
    if options.command == "preamp":
        return preamp_table(tables)
    return device_table(tables, options)


if __name__ == "__main__":
    sys.exit(main())
