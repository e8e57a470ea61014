"""Post script test helpers."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def figures(text):
    """Return {name: value} for each 'name = number' line."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_post(script, folder, arguments=(), case=None, text=None, temperature=None, timeout=60):
    """Run a post script as signoff does, on a case copied or text written to run.log in the folder."""
    # Write the log
    if case is not None:
        shutil.copy(case, folder / "run.log")
    if text is not None:
        (folder / "run.log").write_text(text)

    # Give the corner's temperature in C only where one is asked for
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_TEMP"}
    environment["SIGNOFF_DIR"] = str(folder)
    if temperature is not None:
        environment["SIGNOFF_TEMP"] = temperature

    # Run the script from the project's top folder
    result = subprocess.run([sys.executable, f"benches/{script}", *arguments], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=timeout)
    words = [script, *arguments, "in", folder.name] + (["at", f"{temperature} C"] if temperature is not None else [])
    print(f"{' '.join(words)}: exit {result.returncode}")
    return result


def run_without_folder(script, arguments=(), timeout=60):
    """Run a post script with no SIGNOFF_DIR, as outside signoff."""
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, f"benches/{script}", *arguments], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=timeout)
    print(f"{' '.join([script, *arguments])} without a run folder: exit {result.returncode}")
    return result


def passed_figures(result):
    """Return the figures of a post script run that must pass."""
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)
