import re

import pytest

from support import ROOT

NETLIST = ROOT / "build" / "xschem" / "core.spice"
KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+", re.IGNORECASE)
PARAMETERS = re.compile(r"\s+[A-Za-z_]\w*\s*=")


def cards():
    """{instance name: card} of every element card, continuations joined."""
    assert NETLIST.exists(), f"{NETLIST} is missing: run 'make netlists'"
    text = NETLIST.read_text().replace("\n+", " ")
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line[0] in "*.":
            continue
        name = line.split()[0].upper()
        assert name not in found, f"{name} appears twice"
        found[name] = line
    assert found, f"{NETLIST} holds no element card"
    return found


def positional(card):
    return PARAMETERS.split(" " + card, maxsplit=1)[0].split()


def test_kit_devices_only():
    # LVS fails any element with no kit model, so R, C, L, sources and E/G stay out of the core
    ideal = sorted(name for name in cards() if not name.startswith("X"))
    assert ideal == [], f"elements with no kit model: {ideal}"
    for name, card in cards().items():
        model = positional(card)[-1]
        assert KIT_DEVICE.fullmatch(model), f"{name} uses '{model}', not a sky130_fd_pr device"


@pytest.mark.parametrize("device, drain, source", [("XM1A", "dp", "sp"), ("XM1B", "dn", "sn")])
def test_input_device_has_60_fingers(device, drain, source):
    card = cards()[device]
    nodes = positional(card)
    assert nodes[1] == drain and nodes[3] == source, f"{device} is not the {source} input: {card}"
    assert nodes[-1].lower() == "sky130_fd_pr__nfet_01v8"
    fingers = re.search(r"\bnf\s*=\s*(\S+)", card, re.IGNORECASE)
    assert fingers, f"{device} has no nf"
    assert float(fingers[1]) == 60
