"""Bias block start-up figures."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import bias, bias_startup_deck  # noqa: E402
from benches.common import BenchError, TEMPERATURE_TOLERANCE, corner_temperature, fail, log_path  # noqa: E402

# Runs of the deck in the order of the table's columns
RUNS = tuple(name for name, _ in bias_startup_deck.RAMPS) + ("zero",)

# Band around the final current that counts as settled
BAND = 0.01

# Time at the end of the run whose mean is the final current, in s
FINAL = 5e-6

# Largest difference of a final current from the hand figure, beyond which the block never started
STARTED = 0.05


def read_table(path):
    """Return (time in s, {run: reference in uA}) from the deck's table of time and value pairs."""
    if not path.is_file():
        raise BenchError(f"no start-up table {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as problem:
        raise BenchError(f"{path}: not a table of numbers ({problem})") from None
    if data.shape[1] != 2 * len(RUNS):
        raise BenchError(f"{path}: {data.shape[1]} columns where {2 * len(RUNS)} hold the runs {', '.join(RUNS)}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not a finite number")
    time = data[:, 0]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise BenchError(f"{path}: the times do not rise")
    if time[-1] - time[0] <= FINAL:
        raise BenchError(f"{path}: the run lasts {time[-1] - time[0]:g} s, no longer than the final {FINAL:g} s")
    return time, {run: data[:, 2 * index + 1] for index, run in enumerate(RUNS)}


def settled(time, current, arrives):
    """Return (final uA, us from the supply's arrival until the current stays within the band)."""
    final = float(np.mean(current[time >= time[-1] - FINAL]))
    outside = np.nonzero(np.abs(current - final) > BAND * abs(final))[0]
    if len(outside) and outside[-1] == len(time) - 1:
        raise BenchError(f"the current is still outside {100 * BAND:g} % of its final value at the run's end")
    last = time[outside[-1] + 1] if len(outside) else time[0]
    return final, max(last - arrives, 0.0) * 1e6


def figures(time, currents, arrivals, hand):
    """Every run's final current and delay, checked against the hand figure."""
    result = {}
    for run in RUNS:
        final, delay = settled(time, currents[run], arrivals[run])
        if abs(final / hand - 1) > STARTED:
            raise BenchError(f"the {run} run ends at {final:.4g} uA, more than {100 * STARTED:g} % from "
                             f"the hand figure {hand:.4g} uA, so the block never started")
        result[f"final_ua_{run}"] = final
        result[f"delay_us_{run}"] = delay
    worst = max(RUNS, key=lambda run: result[f"delay_us_{run}"])
    result["delay_us_worst"] = result[f"delay_us_{worst}"]
    return result, worst


def arrivals_of(values, path):
    """The time at which each run's supply arrives, in s."""
    found = {}
    for run in RUNS:
        name = f"supply_arrives_us_{run}"
        if name not in values:
            raise BenchError(f"{path}: no value for {name}")
        found[run] = values[name] * 1e-6
    return found


def read_values(path):
    """Return the temperature, R of the segment and the supply arrivals from the log, each once."""
    values = bias.read_values(path)
    for name in ("temperature_c", "segment_ohm"):
        if name not in values:
            raise BenchError(f"{path}: no value for {name}")
    if values["segment_ohm"] <= 0:
        raise BenchError(f"{path}: segment_ohm is {values['segment_ohm']:g}, not positive")
    for name, value in values.items():
        if name.startswith("supply_arrives") and (value < 0 or not math.isfinite(value)):
            raise BenchError(f"{path}: {name} is {value:g}, not a time")
    return values


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Print the bias block's start-up delays.")
    parser.add_argument("--log", help="ngspice output (default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("--table", help=f"start-up table (default: {bias_startup_deck.TABLE} beside the log)")
    parser.add_argument("--temp", help="the corner's temperature in C (default: $SIGNOFF_TEMP)")
    options = parser.parse_args(arguments)
    try:
        path = log_path(options.log)
        table = Path(options.table) if options.table else path.parent / bias_startup_deck.TABLE
        corner = corner_temperature(options.temp)
        values = read_values(path)
        if abs(values["temperature_c"] - corner) > TEMPERATURE_TOLERANCE:
            raise BenchError(f"{path}: the deck ran at {values['temperature_c']:g} C where the corner "
                             f"gives {corner:g} C")
        hand = bias.hand_ua(values["temperature_c"], values["segment_ohm"])
        time, currents = read_table(table)
        result, worst = figures(time, currents, arrivals_of(values, path), hand)
    except BenchError as problem:
        return fail("bias start-up", problem)

    # Report each run, then print the figures
    print(f"bias start-up: {table} at {corner:g} C, hand figure {hand:.4f} uA", file=sys.stderr)
    for run in RUNS:
        print(f"bias start-up: {run} run settles to {result[f'final_ua_{run}']:.4f} uA "
              f"{result[f'delay_us_{run}']:.2f} us after its supply arrives", file=sys.stderr)
    print(f"bias start-up: slowest is the {worst} run", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
