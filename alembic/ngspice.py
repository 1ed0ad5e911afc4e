# ==============================================================================
# ngspice.py    Batch runs of generated decks
# ==============================================================================

import re
import subprocess

VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                     r"unable to open|undefined parameter|unknown subckt|singular matrix|no convergence|"
                     r"^\s*\w+\s*=\s*failed|^\s*meas\w*\s.*failed", re.I)


class RunError(RuntimeError):
    pass


def read_values(text):
    """Every 'name = number' line that a run printed, the last one winning."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                continue
    return values


def run(text, folder, name):
    """Write the deck into the folder, run it in batch and return its printed values.

    Any error line, a failed measure or a non-zero exit raises RunError."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    failed = [line for line in output.splitlines() if FAILURE.search(line)]
    if done.returncode or failed:
        cause = failed[0].strip() if failed else f"exit code {done.returncode}"
        raise RunError(f"{name}: {cause}; see {log}")
    return read_values(output)
