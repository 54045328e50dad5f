"""Bias loop gain of the core by a Tian probe at the gate of MJ, on any netlist of the core."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import loopgain  # noqa: E402
import wrdata  # noqa: E402
from wrdata import InputError  # noqa: E402

PROBE_NET = "eo_probe"
SIMULATION_ERRORS = re.compile(
    r"error|no such vector|not found|can't find|cannot find|unknown subckt|singular matrix"
    r"|timestep too small|simulation\(s\) aborted|no convergence",
    re.IGNORECASE)


def logical_lines(text):
    """Netlist lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def terminals(line):
    """Nodes and model of an instance line: every field before the first parameter."""
    fields = line.split()
    ends = len(fields)
    for index, field in enumerate(fields):
        if "=" in field:
            ends = index - 1 if field.startswith("=") else index
            break
    head = fields[1:ends]
    if len(head) < 2:
        return [], ""
    return head[:-1], head[-1]


def probe(text, cell="core", gate="eo", channel="rs", net=PROBE_NET):
    """Move the gates of every MOS gated by `gate` with a channel end on `channel` onto `net`,
    and put the probe between the two nets inside `cell`."""
    lines = logical_lines(text)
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

    body = lines[start + 1:end]
    elements = [line for line in body if line[:1].isalpha()]
    used = {node.lower() for line in elements for node in terminals(line)[0]}
    used |= {node.lower() for node in lines[start].split()[2:]}
    if net in used:
        raise InputError(f"net {net} already exists in {cell}")
    if gate not in used:
        raise InputError(f"no net {gate} in {cell}")

    moved = 0
    for offset, line in enumerate(body):
        kind = line[:1].lower()
        if kind not in ("x", "m"):
            continue
        nodes, model = terminals(line)
        if len(nodes) != 4 or (kind == "x" and "fet" not in model.lower()):
            continue
        drain, gate_node, source = (node.lower() for node in nodes[:3])
        if gate_node == gate and channel in (drain, source):
            fields = line.split()
            fields[2] = net
            body[offset] = " ".join(fields)
            moved += 1
    if moved == 0:
        raise InputError(f"no MOS in {cell} has its gate on {gate} and drain or source on {channel}")

    # The voltage source carries the loop from the driver (gate) to the moved gates (net);
    # the current source injects into the driver side. The bench's deck sets their ac values.
    probe_lines = [f"vtian {gate} {net} dc 0 ac 1", f"itian 0 {gate} dc 0 ac 0"]
    return "\n".join(lines[:start + 1] + body + probe_lines + lines[end:]) + "\n", moved


def top_level(path, rdc):
    """The top netlist with absolute includes and, when given, the primary's dc resistance."""
    text = Path(path).read_text()
    folder = Path(path).resolve().parent
    lines = []
    found = False
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".include" and len(fields) == 2:
            line = f".include {(folder / fields[1].strip(chr(34))).resolve()}"
        elif rdc is not None and re.match(r"\s*\.param\s+rdc\s*=", line, re.IGNORECASE):
            line = f".param rdc={rdc}"
            found = True
        lines.append(line)
    if rdc is not None and not found:
        raise InputError(f"{path}: no '.param rdc=' line to set")
    return "\n".join(lines) + "\n"


def simulate(folder, deck):
    log = folder / "loop.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=1800)
    except FileNotFoundError:
        raise InputError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise InputError("ngspice ran past 30 minutes") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise InputError(f"ngspice exited with {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if SIMULATION_ERRORS.search(line):
            raise InputError(f"ngspice: {line.strip()} (see {log})")


def required(value, name):
    if not value:
        raise InputError(f"{name} is not set")
    return value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", default=str(ROOT / "benches" / "loop.sp"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--top", default=str(ROOT / "netlist" / "tabrix.spice"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--rdc", default=os.environ.get("SIGNOFF_RDC"))
    parser.add_argument("--cell", default="core")
    arguments = parser.parse_args()

    folder = Path(required(arguments.dir, "SIGNOFF_DIR (or --dir)"))
    sources = {
        "header.spice": required(arguments.header, "SIGNOFF_HEADER (or --header)"),
        "cells.spice": required(arguments.netlist, "SIGNOFF_NETLIST (or --netlist)"),
        "top": arguments.top,
        "deck": arguments.deck,
    }
    texts = {}
    for name, path in sources.items():
        try:
            texts[name] = Path(path).read_text()
        except OSError as error:
            raise InputError(f"{path}: cannot read ({error.strerror})") from None
    rdc = arguments.rdc
    if rdc is not None:
        try:
            float(rdc)
        except ValueError:
            raise InputError(f"rdc '{rdc}' is not a number") from None

    folder.mkdir(parents=True, exist_ok=True)
    probed, moved = probe(texts["cells.spice"], cell=arguments.cell)
    (folder / "cells.spice").write_text(probed)
    (folder / "header.spice").write_text(texts["header.spice"])
    (folder / "tabrix.spice").write_text(top_level(sources["top"], rdc))
    deck = folder / "loop.sp"
    deck.write_text(texts["deck"])
    print(f"probe: gates of {moved} MOS moved from eo to {PROBE_NET}")

    simulate(folder, deck)
    frequency, loop = loopgain.read_probe(folder / "loop_probe.txt")
    loopgain.report(frequency, loop)


if __name__ == "__main__":
    try:
        main()
    except InputError as error:
        sys.exit(f"loop: {error}")
