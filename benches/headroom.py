"""Tabrix headroom: least V_DS - V_DSsat of every MOS under the two IIP3 tones."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import wrdata  # noqa: E402
from command_bench import cards, instance, required, run_ngspice, top_values  # noqa: E402
from wrdata import InputError  # noqa: E402

TOP = ROOT / "netlist" / "tabrix.spice"
SWITCH_GATES = {"swg"}
MOS_MODEL = re.compile(r"sky130_fd_pr__(special_)?[np]fet_\w+", re.IGNORECASE)

STIMULUS = """\
vdd vdd 0 {vdd}
ib vdd ibias 50u
rib vdd ibias 1meg

xdut rfp rfn outp outn ibias 0 0 vdd 0 tabrix
cop outp 0 150f
con outn 0 150f

* -30 dBm available a tone at 2.40 and 2.44 GHz
vt1p srcp mid1p dc 0 sin(0 14.142m 2.40g)
vt2p mid1p 0 dc 0 sin(0 14.142m 2.44g)
vt1n srcn mid1n dc 0 sin(0 -14.142m 2.40g)
vt2n mid1n 0 dc 0 sin(0 -14.142m 2.44g)
rsp srcp ap 50
rsn srcn an 50
cbp ap rfp 100n
cbn an rfn 100n
"""


def subcircuits(paths):
    """{subcircuit: [Card]} over every file, in file order."""
    found = {}
    current = None
    for path in paths:
        for card in cards(path):
            keyword = card.text.split()[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    card.fail(f"nested .subckt inside '{current}'")
                words = card.text.split()
                if len(words) < 2:
                    card.fail("cannot parse .subckt")
                current = words[1].lower()
                if current in found:
                    card.fail(f"subcircuit '{current}' defined twice")
                found[current] = []
            elif keyword == ".ends":
                if current is None:
                    card.fail(".ends with no .subckt")
                current = None
            elif current is not None:
                found[current].append(card)
        if current is not None:
            raise InputError(f"{path}: subcircuit '{current}' has no .ends")
    return found


def devices(found, top="tabrix", prefix="xdut"):
    """[(vector prefix, model)] of every MOS below the top subcircuit, e.g.
    ('@m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8', 'sky130_fd_pr__nfet_01v8').
    A device whose drain and source are one net (a dummy finger, whatever pieces an RC extraction
    splits that net into) carries no current and is left out, and so is a low-gain switch (gate on
    swg), whose channel has no dc across it."""
    if top not in found:
        raise InputError(f"no subcircuit '{top}'")
    listed = []

    def walk(name, path, stack):
        if name in stack:
            raise InputError(f"subcircuit '{name}' instantiates itself")
        for card in found[name]:
            letter = card.text[0].lower()
            if letter == "m":
                card.fail("bare MOS card; kit transistors are subcircuit instances")
            if letter != "x":
                continue
            parsed = instance(card.text)
            if parsed is None:
                card.fail(f"cannot parse instance '{card.text[:60]}'")
            instance_name, nodes, model = parsed
            instance_name, model = instance_name.lower(), model.lower()
            if MOS_MODEL.fullmatch(model):
                if len(nodes) < 4:
                    card.fail(f"MOS instance '{instance_name}' has {len(nodes)} nodes, not 4")
                if net(nodes[0]) == net(nodes[2]) or net(nodes[1]) in SWITCH_GATES:
                    continue
                listed.append((f"@m.{path}.{instance_name}.m{model}", model))
            elif model in found:
                walk(model, f"{path}.{instance_name}", stack + [name])

    walk(top, prefix, [])
    return listed


def net(node):
    """The net of a node, also for an RC extraction's pieces (sp__label3xt1 is a piece of sp)."""
    return node.split("__")[0].lower()


def deck(header, netlist, probes, overrides):
    vectors = " ".join(f"{probe}[vds] {probe}[vdsat]" for probe, _ in probes)
    lines = ["* Tabrix headroom: every MOS under the two IIP3 tones", "",
             f".include {header}", f".include {netlist}", f".include {TOP}"]
    lines += [f".param {name}={value}" for name, value in overrides]
    lines += ["", STIMULUS, ".control", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=15", f"save {vectors}", "tran 5p 50n 0 5p", "linearize",
              f"wrdata headroom.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def environment(name):
    return required(os.environ.get(name), name)


def check_columns(path, probes):
    _, columns = wrdata.read(path, "time")
    for probe, _ in probes:
        for suffix in ("[vds]", "[vdsat]"):
            if probe + suffix not in columns:
                raise InputError(f"{path}: no values for {probe}{suffix}")


def main():
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    probes = devices(subcircuits([netlist, TOP]))
    if not probes:
        raise InputError(f"no nfet or pfet instance below tabrix in {netlist}")

    overrides = top_values(TOP)
    (folder / "headroom.sp").write_text(deck(header, netlist, probes, overrides))
    run_ngspice(folder, "headroom.sp", "headroom.log")

    record = folder / "headroom.txt"
    check_columns(record, probes)
    measured = subprocess.run([sys.executable, str(ROOT / "measure" / "headroom.py"), str(record)],
                              capture_output=True, text=True)
    if measured.returncode != 0:
        raise InputError(measured.stderr.strip() or "measure/headroom.py failed")
    print(measured.stdout, end="")


if __name__ == "__main__":
    try:
        main()
    except InputError as error:
        sys.exit(f"headroom: {error}")
