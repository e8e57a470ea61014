"""Bias block operating point figures."""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.common import (BenchError, TEMPERATURE_TOLERANCE, THERMAL, ZERO_CELSIUS, corner_temperature, fail,  # noqa: E402
                            log_path, read_figures)
from frontend.sizing import bias  # noqa: E402

# Emitter area ratio of the core's pnp pair
RATIO = 8

# Raw figures that the deck prints once each
SINGLE = ("supply_v", "temperature_c", "supply_ua", "segment_ohm", "reference_ua", "injector_ua", "checked_devices")

# Match a raw figure line with any value, so that a garbled value is caught
FIGURE = re.compile(r"^\s*((?:supply|temperature|segment|reference|injector|checked|output|vds|vdsat|curve)\w*)"
                    r"\s*=\s*(.*?)\s*$", re.IGNORECASE)


def read_values(path):
    """Return {figure: value} for every raw figure line of an ngspice log."""
    return read_figures(path, FIGURE)


def single(values, path):
    """The raw figures printed once, each checked for a sign that makes sense."""
    missing = [name for name in SINGLE if name not in values]
    if missing:
        raise BenchError(f"{path}: no value for {', '.join(missing)}")
    for name in ("supply_v", "supply_ua", "segment_ohm", "reference_ua", "checked_devices"):
        if values[name] <= 0:
            raise BenchError(f"{path}: {name} is {values[name]:g}, not positive")
    if values["injector_ua"] < 0:
        raise BenchError(f"{path}: injector_ua is {values['injector_ua']:g}, not a magnitude")
    return {name: values[name] for name in SINGLE}


def hand_ua(celsius, ohms):
    """(kT/q) ln 8 / R in uA at a temperature in C."""
    return 1e6 * THERMAL * (celsius + ZERO_CELSIUS) * math.log(RATIO) / ohms


def headroom(values, count, path):
    """Return {device: Vds - Vdsat in mV} of every checked device, which must number count."""
    names = sorted(name[len("vds_mv_"):] for name in values if name.startswith("vds_mv_"))
    if len(names) != count:
        raise BenchError(f"{path}: {len(names)} devices have a Vds where the deck checks {count:g}")
    margins = {}
    for name in names:
        if f"vdsat_mv_{name}" not in values:
            raise BenchError(f"{path}: {name} has a Vds and no Vdsat")
        vds, vdsat = values[f"vds_mv_{name}"], values[f"vdsat_mv_{name}"]
        if vdsat <= 0:
            raise BenchError(f"{path}: {name} has Vdsat {vdsat:g} mV, not positive")
        margins[name] = vds - vdsat
    return margins


def outputs(values, reference, path):
    """Return {port: (uA, error in %, V)} of every output, its error against its ratio to the reference."""
    found = {}
    for output in bias.OUTPUTS:
        names = [f"output_{quantity}_{output.port.lower()}" for quantity in ("ua", "v")]
        for name in names:
            if name not in values:
                raise BenchError(f"{path}: no value for {name}")
        current, voltage = (values[name] for name in names)
        design = reference * output.current / bias.CORE_CURRENT
        found[output.port] = (current, 100 * (current / design - 1), voltage)
    return found


def figures(values, corner, path):
    """Every figure of one run, and the names of the worst device and output."""
    raw = single(values, path)
    if abs(raw["temperature_c"] - corner) > TEMPERATURE_TOLERANCE:
        raise BenchError(f"{path}: the deck ran at {raw['temperature_c']:g} C where the corner gives {corner:g} C")
    margins = headroom(values, round(raw["checked_devices"]), path)
    currents = outputs(values, raw["reference_ua"], path)
    hand = hand_ua(raw["temperature_c"], raw["segment_ohm"])

    # Pick the least margin and the largest output error
    device = min(margins, key=margins.get)
    port = max(currents, key=lambda each: abs(currents[each][1]))
    result = {
        "headroom_mv": margins[device],
        "reference_ua": raw["reference_ua"],
        "hand_ua": hand,
        "reference_error_signed_pct": 100 * (raw["reference_ua"] / hand - 1),
        "reference_error_pct": abs(100 * (raw["reference_ua"] / hand - 1)),
        "injector_pct": 100 * raw["injector_ua"] / raw["reference_ua"],
        "output_error_pct": abs(currents[port][1]),
        "power_mw": raw["supply_v"] * raw["supply_ua"] * 1e-3,
    }
    for each, (current, error, voltage) in currents.items():
        result[f"output_ua_{each.lower()}"] = current
        result[f"output_error_signed_pct_{each.lower()}"] = error
        result[f"output_v_{each.lower()}"] = voltage
    return result, device, port, margins


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Print the bias block's headroom, currents and power.")
    parser.add_argument("--log", help="ngspice output (default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("--temp", help="the corner's temperature in C (default: $SIGNOFF_TEMP)")
    options = parser.parse_args(arguments)
    try:
        path = log_path(options.log)
        corner = corner_temperature(options.temp)
        result, device, port, margins = figures(read_values(path), corner, path)
    except BenchError as problem:
        return fail("bias", problem)

    # Report the worst device and output, then print the figures
    print(f"bias: {len(margins)} devices from {path} at {corner:g} C", file=sys.stderr)
    print(f"bias: least Vds - Vdsat {result['headroom_mv']:.1f} mV in {device}", file=sys.stderr)
    print(f"bias: reference {result['reference_ua']:.4f} uA, hand {result['hand_ua']:.4f} uA, "
          f"error {result['reference_error_signed_pct']:+.2f} %", file=sys.stderr)
    print(f"bias: largest output error {result[f'output_error_signed_pct_{port.lower()}']:+.2f} % in {port}",
          file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
