"""Tabrix shunt_off: what the low-gain shunt costs in high gain, from one netlist of the core.

The deck runs twice on the same extraction: once with a 0 V probe between each x net and its
shunt MIM, which reads the current that the shunt draws, and once with the MIMs and their
plates' coupling removed. The load is the probe's admittance as a capacitance, and the cost
the gain difference. The x wiring up to the MIM stays in both runs."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import wrdata  # noqa: E402
from command_bench import (instance, join_continuations, read_texts, required, run_ngspice,  # noqa: E402
                           subckt_span, top_values)
from wrdata import InputError  # noqa: E402

MIM = "sky130_fd_pr__cap_mim_m3_1"
NODES = {"xp": "vshuntp", "xn": "vshuntn"}
FREQUENCY = 2.5e9


def net(node):
    return node.split("__")[0].lower()


def variants(text, cell="core"):
    """(probed, bare, moved) from the netlist. On each x net the shunt's MIM and every capacitor
    between that x net and the MIM's bottom-plate net (the plates' own coupling, which Magic
    extracts beside the device) are the shunt's way in. The probed copy moves their x ends onto
    one new net behind a 0 V source, the bare copy removes them and leaves the source open."""
    lines = join_continuations(text)
    start, end = subckt_span(lines, cell)

    mims = {}
    for offset in range(start + 1, end):
        line = lines[offset]
        parsed = instance(line) if line[:1].lower() == "x" else None
        if parsed is None or parsed[2].lower() != MIM or len(parsed[1]) != 2:
            continue
        top = net(parsed[1][0])
        if top in NODES:
            if top in mims:
                raise InputError(f"two MIMs have their top plate on {top}")
            mims[top] = (offset, parsed[1][0], net(parsed[1][1]))
    for name in NODES:
        if name not in mims:
            raise InputError(f"no MIM in {cell} has its top plate on {name}")

    probed = list(lines)
    bare = list(lines)
    moved = 0
    for name, source in NODES.items():
        offset, node, bottom = mims[name]
        ends = {offset: 1}
        for index in range(start + 1, end):
            fields = lines[index].split()
            if lines[index][:1].lower() != "c" or len(fields) < 4:
                continue
            nets = [net(fields[1]), net(fields[2])]
            if sorted(nets) == sorted([name, bottom]):
                ends[index] = 1 if nets[0] == name else 2
        for index, position in ends.items():
            fields = lines[index].split()
            fields[position] = f"{name}_shunt"
            probed[index] = " ".join(fields)
            bare[index] = None
        moved += len(ends) - 1
        probe = f"{source} {node} {name}_shunt 0"
        probed[end] = probe + "\n" + probed[end]
        bare[end] = probe + "\n" + bare[end]
    return ("\n".join(probed) + "\n",
            "\n".join(line for line in bare if line is not None) + "\n", moved)


def read(path):
    frequency, columns = wrdata.read(path, "frequency", ["gain", "yp", "yn"])
    index = np.flatnonzero(np.isclose(frequency, FREQUENCY, rtol=1e-6))
    if len(index) != 1:
        raise InputError(f"{path}: no point at {FREQUENCY:.6g} Hz")
    point = index[0]
    gain = wrdata.require_real(path, "gain", columns["gain"])[point]
    return gain, columns["yp"][point], columns["yn"][point]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", default=str(ROOT / "benches" / "shunt_off.sp"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--top", default=str(ROOT / "netlist" / "tabrix.spice"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args()

    folder = Path(required(arguments.dir, "SIGNOFF_DIR (or --dir)"))
    sources = {
        "header": required(arguments.header, "SIGNOFF_HEADER (or --header)"),
        "netlist": required(arguments.netlist, "SIGNOFF_NETLIST (or --netlist)"),
        "deck": arguments.deck,
    }
    texts = read_texts(sources)
    top = Path(arguments.top).resolve()
    values = top_values(top)
    probed, bare, moved = variants(texts["netlist"])
    print(f"shunt_off: the two MIMs and {moved} plate capacitors moved behind the probes")

    results = {}
    for name, cells in (("probed", probed), ("bare", bare)):
        run = folder / name
        run.mkdir(parents=True, exist_ok=True)
        (run / "cells.spice").write_text(cells)
        (run / "header.spice").write_text(texts["header"])
        (run / "tabrix.spice").write_text(
            f".include {top}\n" + "".join(f".param {key}={value}\n" for key, value in values))
        (run / "shunt_off.sp").write_text(texts["deck"])
        run_ngspice(run, "shunt_off.sp", "shunt_off.log")
        results[name] = read(run / "shunt_off.txt")

    gain, yp, yn = results["probed"]
    bare_gain, bare_yp, bare_yn = results["bare"]
    if bare_yp != 0 or bare_yn != 0:
        raise InputError("the probes still carry current with the MIMs removed")
    omega = 2 * math.pi * FREQUENCY
    loads = {"xp": yp.imag / omega * 1e15, "xn": yn.imag / omega * 1e15}
    for name, value in loads.items():
        if value <= 0:
            raise InputError(f"the shunt's load on {name} is not capacitive ({value:.4g} fF)")
        wrdata.figure(f"load_{name}_ff", value)
    wrdata.figure("load_max_ff", max(loads.values()))
    wrdata.figure("gain_cost_db", bare_gain - gain)


if __name__ == "__main__":
    try:
        main()
    except InputError as error:
        sys.exit(f"shunt_off: {error}")
