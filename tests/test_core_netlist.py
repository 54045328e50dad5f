import re

import pytest

from support import ROOT

NETLIST = ROOT / "build" / "xschem" / "core.spice"
POLY_OHMS_PER_SQUARE = 48


def cards():
    assert NETLIST.exists(), f"{NETLIST} is missing: run 'make netlists'"
    text = NETLIST.read_text().replace("\n+", " ")
    return {line.split()[0].upper(): line for line in text.splitlines() if line and line[0] not in "*."}


def size(card, key):
    return float(re.search(rf"\b{key}=(\S+)", card)[1])


@pytest.mark.parametrize("device, resistor", [("XM1A", "RGPA"), ("XM1B", "RGPB")])
def test_input_gate_carries_its_poly_resistance(device, resistor):
    found = cards()
    mos, poly = found[device].split(), found[resistor].split()
    gate = mos[2]
    assert gate in poly[1:3], f"{resistor} is not on the gate of {device}"
    width, length, fingers = size(found[device], "W"), size(found[device], "L"), size(found[device], "nf")
    value = eval(poly[3].strip("'{}"), {"__builtins__": {}})
    single_ended = POLY_OHMS_PER_SQUARE * (width / fingers) / length / 3 / fingers
    assert value == pytest.approx(single_ended, rel=0.01)
