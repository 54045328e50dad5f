"""Pieces that the command benches (benches/headroom.py, benches/loop.py) share."""

import re
import subprocess

from wrdata import InputError

PARAMETER = re.compile(r"\s+[A-Za-z_][\w.]*\s*=")
SIMULATION_ERRORS = re.compile(
    r"error|no such vector|not found|can't find|cannot find|unknown subckt|singular matrix"
    r"|timestep too small|simulation\(s\) aborted|no convergence",
    re.IGNORECASE)


def join_continuations(text):
    """Netlist lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance(line):
    """(name, nodes, model) of an instance card: the fields before its first parameter.
    None when the card has no node and model."""
    positional = PARAMETER.split(" " + line.strip(), maxsplit=1)[0].split()
    if len(positional) < 3:
        return None
    return positional[0], positional[1:-1], positional[-1]


def required(value, name):
    if not value:
        raise InputError(f"{name} is not set")
    return value


def run_ngspice(folder, deck, log):
    """Runs `ngspice -b deck` in folder into the log file; any error line fails the run."""
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                              timeout=1800)
    except FileNotFoundError:
        raise InputError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise InputError("ngspice ran past 30 minutes") from None
    output = done.stdout + done.stderr
    (folder / log).write_text(output)
    for line in output.splitlines():
        if SIMULATION_ERRORS.search(line):
            raise InputError(f"ngspice: {line.strip()} (see {folder / log})")
    if done.returncode != 0:
        raise InputError(f"ngspice exited with {done.returncode} (see {folder / log})")
