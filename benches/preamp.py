"""Preamplifier bench figures."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import common  # noqa: E402
from benches import preamp_deck as deck  # noqa: E402

# Plan's gains and the double sampler's delay in s
GAINS = {"x5": 5.0, "x40": 40.0}
DELAY = 100e-9

# Noise: the band of the integral in Hz, and the band in which the white floor is sought
BAND = (1e3, 1e9)
FLOOR_BAND = (1e6, 20e6)

# Frequency in Hz at which the gain that refers the integral to IN is read
REFERENCE = 100e3

# A 'name = number' line of ngspice's output, any value, so that a garbled one is caught
VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.IGNORECASE)


def read_values(path, names):
    """Return {name: value} of the named 'name = number' lines of an ngspice log."""
    return common.read_figures(path, VALUE, names=names)


def read_table(path, columns):
    """Return (x, [column, ...]) of a wrdata file with this many data columns, each beside its own x.

    Lines that begin with # are comments, which the test cases use.
    """
    if not path.is_file():
        raise common.BenchError(f"no waveform file {path}")
    x, data = [], [[] for _ in range(columns)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2 * columns:
            raise common.BenchError(f"{path}:{number}: {len(words)} numbers, expected {2 * columns}")
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise common.BenchError(f"{path}:{number}: not all numbers") from None
        if not all(math.isfinite(value) for value in numbers):
            raise common.BenchError(f"{path}:{number}: a value is not finite")
        if x and numbers[0] <= x[-1]:
            raise common.BenchError(f"{path}:{number}: x {numbers[0]:g} does not rise")
        x.append(numbers[0])
        for index in range(columns):
            data[index].append(numbers[2 * index + 1])
    if len(x) < 2:
        raise common.BenchError(f"{path}: fewer than two rows")
    return x, data


def at(x, values, point):
    """Linear interpolation of values at point, which must lie inside x."""
    if not x[0] <= point <= x[-1]:
        raise common.BenchError(f"{point:g} lies outside {x[0]:g} to {x[-1]:g}")
    for index in range(1, len(x)):
        if x[index] >= point:
            fraction = (point - x[index - 1]) / (x[index] - x[index - 1])
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def difference(first, second):
    return [a - b for a, b in zip(first, second)]


def gain(folder):
    """Gain errors at x5 and x40 and each output's overshoot, from the steps less the pedestal pixels."""
    time, waves = read_table(folder / "preamp_gain.dat", 16)
    reset = deck.PIXEL + deck.RESET_SAMPLE
    sample = deck.PIXEL + deck.SIGNAL_SAMPLE
    figures = {}
    for index, (name, pedestal) in enumerate((("x5", "pedestal5"), ("x40", "pedestal40"))):
        step, flat = waves[8 * index:8 * index + 4], waves[8 * index + 4:8 * index + 8]
        signal_in = difference(step[0], flat[0])
        first = difference(difference(step[2], step[1]), difference(flat[2], flat[1]))
        out = difference(difference(step[3], step[1]), difference(flat[3], flat[1]))
        fall = at(time, signal_in, sample) - at(time, signal_in, reset)
        if fall >= 0:
            raise common.BenchError(f"{name}: IN did not fall ({fall * 1e3:.4g} mV)")
        change = at(time, out, sample) - at(time, out, reset)
        figures[f"error_{name}_pct"] = (change / fall / GAINS[name] - 1) * 100
        figures[f"overshoot_{name}_pct"] = overshoot(time, out, reset, sample)
        if name == "x5":
            figures["overshoot_first_pct"] = overshoot(time, first, reset, sample)
    return figures


def overshoot(time, wave, reset, sample):
    """Largest excursion past the settled change in the signal level, in % of the change."""
    start, end = at(time, wave, reset), at(time, wave, sample)
    change = end - start
    if change == 0:
        raise common.BenchError("the output did not move")
    inside = [value for moment, value in zip(time, wave) if reset <= moment <= sample]
    beyond = max((value - end) / change for value in inside)
    return abs(max(beyond, 0.0)) * 100


def loop(folder):
    """Closed-loop -3 dB bandwidth of each stage in MHz, from its low-frequency gain."""
    frequency, responses = read_table(folder / "preamp_loop.dat", 3)
    figures = {}
    for name, response in zip(("first", "eight", "one"), responses):
        figures[f"bandwidth_{name}_mhz"] = corner_frequency(frequency, response) / 1e6
        figures[f"peaking_{name}_db"] = 20 * math.log10(max(response) / response[0])
    return figures


def corner_frequency(frequency, response):
    """First frequency at which a magnitude falls below its first value over root 2."""
    edge = response[0] / math.sqrt(2)
    for index in range(1, len(frequency)):
        if response[index] < edge:
            # Interpolate in log frequency
            low, high = response[index - 1], response[index]
            fraction = (low - edge) / (low - high)
            return frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** fraction
    raise common.BenchError(f"the response stays above -3 dB up to {frequency[-1]:g} Hz")


def weight(frequency, delay=DELAY, corner=deck.FILTER_CORNER):
    """The chain's power transfer: a second-order Butterworth low-pass times the double sampler's 4 sin^2."""
    return 4 * math.sin(math.pi * frequency * delay) ** 2 / (1 + (frequency / corner) ** 4)


def fine_grid(band=BAND):
    """Frequencies for the integral: 200 a decade, then steps of a fortieth of 1/T_d once those are wider.

    The double sampler's 4 sin^2 has a period of 1/T_d, 10 MHz, in f, which a
    .noise sweep of 40 points a decade samples at 6 MHz near 100 MHz.
    """
    low, high = band
    ratio = 10 ** (1 / 200)
    step = 1 / DELAY / 40
    points = [low]
    while points[-1] < high:
        points.append(min(high, max(points[-1] * ratio, points[-1] + step) if points[-1] * (ratio - 1) > step
                          else points[-1] * ratio))
    return points


def log_interpolate(frequency, density, point):
    """Density at a frequency, linear in log density against log frequency."""
    if not frequency[0] <= point <= frequency[-1]:
        raise common.BenchError(f"{point:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    for index in range(1, len(frequency)):
        if frequency[index] >= point:
            low, high = frequency[index - 1], frequency[index]
            fraction = math.log(point / low) / math.log(high / low)
            first, second = density[index - 1], density[index]
            if first <= 0 or second <= 0:
                return first + fraction * (second - first)
            return math.exp(math.log(first) + fraction * math.log(second / first))
    return density[-1]


def integral(frequency, density, delay=DELAY, corner=deck.FILTER_CORNER, band=BAND):
    """rms of a density in V/rtHz through the chain's transfer over the band."""
    if frequency[0] > band[0] or frequency[-1] < band[1]:
        raise common.BenchError(f"the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz, does not cover "
                                f"{band[0]:g} to {band[1]:g} Hz")
    grid = fine_grid(band)
    values = [log_interpolate(frequency, density, f) ** 2 * weight(f, delay, corner) for f in grid]
    total = sum((a + b) / 2 * (f2 - f1) for a, b, f1, f2 in zip(values, values[1:], grid, grid[1:]))
    return math.sqrt(total)


def noise(folder):
    """Input-referred density at IN at both gains, its white floor and 1/f corner, and the chain's integral.

    The density divides the output's by the gain at each frequency. The integral
    passes the output's density through the chain's transfer and divides by the
    gain at the reference frequency, as the chain's signal is settled when sampled.
    """
    frequency, gains = read_table(folder / "preamp_noise_gain.dat", 2)
    figures = {}
    for name, gain_wave in zip(("x5", "x40"), gains):
        points, (output,) = read_table(folder / f"preamp_noise_output_{name}.dat", 1)
        if points != frequency:
            raise common.BenchError(f"{name}: the noise and gain sweeps have different frequencies")
        if min(gain_wave) <= 0:
            raise common.BenchError(f"{name}: the gain from IN is not positive")
        density = [value / g for value, g in zip(output, gain_wave)]
        floor = min(d for f, d in zip(frequency, density) if FLOOR_BAND[0] <= f <= FLOOR_BAND[1])
        flicker = max((f for f, d in zip(frequency, density) if d >= 2 * floor and f <= FLOOR_BAND[1]),
                      default=frequency[0])
        reference = log_interpolate(frequency, gain_wave, REFERENCE)
        figures[f"density_{name}_nv"] = floor * 1e9
        figures[f"flicker_corner_{name}_khz"] = flicker / 1e3
        figures[f"integral_{name}_uv"] = integral(frequency, output) / reference * 1e6
    return figures


def spike(folder):
    """Difference at the second pixel's reset sample between the pixels with and without the spike, filtered."""
    time, waves = read_table(folder / "preamp_spike.dat", 4)
    reset = deck.PIXEL + deck.RESET_SAMPLE
    return {
        "residue_x40_mv": (at(time, waves[0], reset) - at(time, waves[1], reset)) * 1e3,
        "residue_x5_mv": (at(time, waves[2], reset) - at(time, waves[3], reset)) * 1e3,
    }


def restore(folder):
    """IN against the buffer's output as PHI_RESTORE falls, after a start 20 mV off."""
    values = read_values(folder / "run.log", ("restore_in", "restore_reference", "restore_start"))
    start = values["restore_start"] - values["restore_reference"]
    if abs(start) < deck.RESTORE_OFFSET / 2:
        raise common.BenchError(f"IN started only {start * 1e3:.3g} mV off the buffer's output")
    return {"error_uv": abs(values["restore_in"] - values["restore_reference"]) * 1e6}


def buffer(folder):
    """The buffer's output impedance at 1 kHz, the larger of the two gains."""
    values = read_values(folder / "run.log", ("impedance_x40", "impedance_x5"))
    return {"impedance_ohm": max(values.values())}


def operating(folder):
    """Least Vds - Vdsat of the devices that must saturate, and the block's supply power."""
    path = folder / "run.log"
    if not path.is_file():
        raise common.BenchError(f"no ngspice output {path}")
    pairs = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(vds|vdsat)_(\w+?)\s*=\s*(\S+)", line, re.IGNORECASE)
        if match:
            kind, name = match.group(1).lower(), match.group(2).lower()
            try:
                pairs.setdefault(name, {})[kind] = float(match.group(3))
            except ValueError:
                raise common.BenchError(f"{path}: {kind}_{name} has no number") from None
    if not pairs:
        raise common.BenchError(f"{path}: no device operating points")
    incomplete = sorted(name for name, values in pairs.items() if len(values) != 2)
    if incomplete:
        raise common.BenchError(f"{path}: Vds or Vdsat missing for {', '.join(incomplete)}")
    margins = {name: abs(values["vds"]) - abs(values["vdsat"]) for name, values in pairs.items()}
    worst = min(margins, key=margins.get)
    supplies = read_values(path, ("supply_x40", "supply_x5", "vdd_value"))
    power = max(abs(supplies["supply_x40"]), abs(supplies["supply_x5"])) * supplies["vdd_value"]
    print(f"note: least margin in {worst}")
    return {"margin_mv": margins[worst] * 1e3, "power_mw": power * 1e3}


def offset(folder):
    """The output against the buffer's at the signal sample of a pixel without signal, at x40."""
    values = read_values(folder / "run.log", ("offset_out", "offset_reference"))
    return {"output_mv": (values["offset_out"] - values["offset_reference"]) * 1e3}


def g40(folder):
    """Error of the pixel after G40 switches, reset sample less signal sample, against a fixed gain."""
    time, waves = read_table(folder / "preamp_g40.dat", 8)
    reset = deck.PIXEL + deck.RESET_SAMPLE
    sample = deck.PIXEL + deck.SIGNAL_SAMPLE

    def sampled(out, reference):
        wave = difference(out, reference)
        return at(time, wave, reset) - at(time, wave, sample)

    up, fixed40, down, fixed5 = (sampled(waves[2 * index], waves[2 * index + 1]) for index in range(4))
    return {"error_to_x40_mv": (up - fixed40) * 1e3, "error_to_x5_mv": (down - fixed5) * 1e3}


BENCHES = {"gain": gain, "loop": loop, "noise": noise, "spike": spike, "restore": restore, "buffer": buffer,
           "operating": operating, "offset": offset, "g40": g40}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Print a preamplifier bench's figures from its run folder.")
    parser.add_argument("bench", choices=sorted(BENCHES), help="bench")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    folder = options.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        return common.fail(f"preamp {options.bench}", "SIGNOFF_DIR is not set and no --folder was given")
    try:
        figures = BENCHES[options.bench](Path(folder))
    except common.BenchError as problem:
        return common.fail(f"preamp {options.bench}", problem)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
