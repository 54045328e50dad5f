"""Pieces that the command benches (benches/headroom.py, benches/loop.py) share."""

import os
import re
import subprocess
from pathlib import Path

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


def subckt_span(lines, cell):
    """(start, end): the indices of the .subckt line of cell and of its .ends in lines."""
    start = end = None
    for index, line in enumerate(lines):
        fields = line.lower().split()
        if start is None and len(fields) >= 2 and fields[0] == ".subckt" and fields[1] == cell:
            start = index
        elif start is not None and fields and fields[0] == ".ends":
            end = index
            break
    if start is None:
        raise InputError(f"no .subckt {cell} in the netlist")
    if end is None:
        raise InputError(f".subckt {cell} has no .ends")
    return start, end


def read_texts(paths):
    """{name: text} of the files that {name: path} names; an unreadable file fails."""
    texts = {}
    for name, path in paths.items():
        try:
            texts[name] = Path(path).read_text()
        except OSError as error:
            raise InputError(f"{path}: cannot read ({error.strerror})") from None
    return texts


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


class Card:
    def __init__(self, path, number, text):
        self.path = path
        self.number = number
        self.text = text

    def fail(self, message):
        raise InputError(f"{self.path}: line {self.number}: {message}")


def cards(path):
    """Logical lines of a netlist: continuations joined, comments dropped, .include followed."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})") from None
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = re.split(r";|\s\$\s", line, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise InputError(f"{path}: line {number}: continuation with no card above")
            found[-1].text += " " + stripped[1:].strip()
            continue
        found.append(Card(path, number, stripped))
    expanded = []
    for card in found:
        words = card.text.split()
        if words[0].lower() == ".include":
            if len(words) != 2:
                card.fail("cannot parse .include")
            name = words[1].strip("'\"")
            expanded += cards(Path(path).parent / name)
        else:
            expanded.append(card)
    return expanded


def top_parameters(path):
    """Names of the .param lines at the top level of the top netlist (e.g. rdc, winding)."""
    names = []
    depth = 0
    for card in cards(path):
        keyword = card.text.split()[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif keyword == ".param" and depth == 0:
            names += [name.lower() for name in re.findall(r"([A-Za-z_]\w*)\s*=", card.text)]
    return names


def top_values(top, given=None):
    """[(name, value)] for the top netlist's .param lines: SIGNOFF_<NAME> where the run sets it,
    then `given`. A given name that the top does not declare, or a value that is no number, fails."""
    declared = top_parameters(top)
    values = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in declared
              if os.environ.get(f"SIGNOFF_{name.upper()}")}
    for name, value in (given or {}).items():
        if name not in declared:
            raise InputError(f"{top}: no '.param {name}=' line to set")
        values[name] = value
    for name, value in values.items():
        try:
            float(value)
        except ValueError:
            raise InputError(f"{name} '{value}' is not a number") from None
    return list(values.items())


def measures(path, names):
    """{name: value} of the 'name = value' lines that ngspice's meas prints into a log; a name
    missing or printed twice fails, since a failed meas can leave an old value."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})") from None
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        if name in found:
            raise InputError(f"{path}: {name} is printed twice")
        try:
            found[name] = float(match.group(2))
        except ValueError:
            raise InputError(f"{path}: {name} = '{match.group(2)}' is not a number") from None
    for name in names:
        if name not in found:
            raise InputError(f"{path}: no '{name} = ' line")
    return found
