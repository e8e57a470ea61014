"""Shared bench helpers."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

# Match a capacitance line with any value, so that a garbled value is caught
CAPACITANCE = re.compile(r"^\s*(cap_ff_\w+)\s*=\s*(.*?)\s*$", re.IGNORECASE)


# Boltzmann's constant over the electron charge, in V/K, and 0 C in K
THERMAL = 8.617333262e-5
ZERO_CELSIUS = 273.15

# Largest difference between the deck's temperature and the corner's, in C
TEMPERATURE_TOLERANCE = 0.01


class BenchError(Exception):
    pass


def read_figures(path, pattern, positive=(), meaning="a positive value", names=None):
    """Return {figure: value} for every line of an ngspice log that the pattern matches.

    A figure whose name starts with one of the positive prefixes ("" for every figure) must be above zero,
    and its error calls any other value not the meaning. Where names are given, only those figures are read
    and each must be there.
    """
    if not path.is_file():
        raise BenchError(f"no ngspice output {path}")
    try:
        text = path.read_text()
    except UnicodeDecodeError as problem:
        raise BenchError(f"{path}: not a text file ({problem})") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = pattern.match(line)
        if not match:
            continue
        name, word = match.group(1).lower(), match.group(2)
        if names is not None and name not in names:
            continue

        # Refuse a garbled, non-positive, non-finite or repeated value
        try:
            value = float(word)
        except ValueError:
            raise BenchError(f"{path}:{number}: {name} has no number: '{word}'") from None
        if name.startswith(tuple(positive)) and not (math.isfinite(value) and value > 0):
            raise BenchError(f"{path}:{number}: {name} is {word}, not {meaning}")
        if not math.isfinite(value):
            raise BenchError(f"{path}:{number}: {name} is {word}, not a finite number")
        if name in values:
            raise BenchError(f"{path}:{number}: {name} is printed twice")
        values[name] = value

    # Check that every named figure is there
    missing = [name for name in names or () if name not in values]
    if missing:
        raise BenchError(f"{path}: no value for {', '.join(missing)}")
    return values


def read_capacitances(path):
    """Return {figure: fF} for every capacitance line of an ngspice log."""
    return read_figures(path, CAPACITANCE, positive=("",), meaning="a positive capacitance")


def log_path(given):
    """The ngspice output to read: the one given, or run.log in $SIGNOFF_DIR."""
    if given:
        return Path(given)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    raise BenchError("SIGNOFF_DIR is not set and no --log was given")


def preamble(include, vdd):
    """The parameter and netlist of a run outside signoff."""
    lines = []
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    if include is not None:
        lines.append(f".include {include}")
    return lines


def control(digits):
    """The start of a control block, one thread and no prompt at its end, printing so many digits."""
    return ["", ".control", "set num_threads=1", "set noaskquit", f"set numdgt={digits}"]


def printed(name, expression):
    """Control lines that work out one figure and print it."""
    return [f"let {name} = {expression}", f"print {name}"]


def post_arguments(description, arguments, table_path):
    """Read a post script's options: --log and --table."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--log", help="ngspice output (default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("--table", default=str(table_path), help="cell table")
    return parser.parse_args(arguments)


def deck_main(name, description, select, write, table_module, arguments=None):
    """Write a bench deck for the cells that select() picks from the table."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("output", help="deck to write")
    parser.add_argument("--table", default=str(table_module.TABLE), help="cell table")
    parser.add_argument("--cell", action="append", help="one cell only (repeatable)")
    parser.add_argument("--include", help="netlist to include, for a run outside signoff")
    parser.add_argument("--vdd", help="supply in V, for a run outside signoff")
    options = parser.parse_args(arguments)
    try:
        cells = select(options.table)
    except table_module.TableError as problem:
        print(f"{name} deck: FAIL: {problem}")
        return 1
    if options.cell:
        unknown = [cell for cell in options.cell if cell not in cells]
        if unknown:
            print(f"{name} deck: FAIL: not a {name} cell of the table: {', '.join(unknown)}")
            return 1
        cells = {cell: cells[cell] for cell in options.cell}

    # Write the deck
    output = Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(write(cells, options.include, options.vdd))
    print(f"{name} deck: {output} with {len(cells)} cells")
    return 0


def corner_temperature(given):
    """The corner's temperature in C: the one given, or $SIGNOFF_TEMP."""
    word = given if given is not None else os.environ.get("SIGNOFF_TEMP")
    if word is None:
        raise BenchError("SIGNOFF_TEMP is not set and no --temp was given")
    try:
        value = float(word)
    except ValueError:
        raise BenchError(f"the corner's temperature '{word}' is no number") from None
    if not math.isfinite(value) or value <= -ZERO_CELSIUS:
        raise BenchError(f"the corner's temperature {word} C is not above absolute zero")
    return value


def fail(name, problem):
    """Report a failed post script on stderr and return its exit code."""
    print(f"{name}: FAIL: {problem}", file=sys.stderr)
    return 1
