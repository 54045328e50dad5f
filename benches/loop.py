"""Bias loop gain of the core by a Tian probe at the gate of MJ, on any netlist of the core."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import loopgain  # noqa: E402
from command_bench import (instance, join_continuations, read_texts, required, run_ngspice,  # noqa: E402
                           subckt_span, top_values)
from wrdata import InputError  # noqa: E402

PROBE_NET = "eo_probe"

def probe(text, cell="core", gate="eo", channel="rs", net=PROBE_NET):
    """Move the gates of every MOS gated by `gate` with a channel end on `channel` onto `net`,
    and put the probe between the two nets inside `cell`."""
    lines = join_continuations(text)
    start, end = subckt_span(lines, cell)

    body = lines[start + 1:end]
    parsed = [instance(line) for line in body if line[:1].isalpha()]
    used = {node.lower() for found in parsed if found for node in found[1]}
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
        found = instance(line)
        if found is None:
            continue
        _, nodes, model = found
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", default=str(ROOT / "benches" / "loop.sp"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--top", default=str(ROOT / "netlist" / "tabrix.spice"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--rdc", help="the primary's dc resistance, over SIGNOFF_RDC")
    parser.add_argument("--cell", default="core")
    arguments = parser.parse_args()

    folder = Path(required(arguments.dir, "SIGNOFF_DIR (or --dir)"))
    sources = {
        "header.spice": required(arguments.header, "SIGNOFF_HEADER (or --header)"),
        "cells.spice": required(arguments.netlist, "SIGNOFF_NETLIST (or --netlist)"),
        "top": arguments.top,
        "deck": arguments.deck,
    }
    texts = read_texts(sources)
    top = Path(sources["top"]).resolve()
    values = top_values(top, {"rdc": arguments.rdc} if arguments.rdc is not None else None)

    folder.mkdir(parents=True, exist_ok=True)
    probed, moved = probe(texts["cells.spice"], cell=arguments.cell)
    (folder / "cells.spice").write_text(probed)
    (folder / "header.spice").write_text(texts["header.spice"])
    (folder / "tabrix.spice").write_text(
        f".include {top}\n" + "".join(f".param {name}={value}\n" for name, value in values))
    deck = folder / "loop.sp"
    deck.write_text(texts["deck"])
    print(f"probe: gates of {moved} MOS moved from eo to {PROBE_NET}")

    run_ngspice(folder, deck.name, "loop.log")
    frequency, loop = loopgain.read_probe(folder / "loop_probe.txt")
    loopgain.report(frequency, loop)


if __name__ == "__main__":
    try:
        main()
    except InputError as error:
        sys.exit(f"loop: {error}")
