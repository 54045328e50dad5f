import re

from support import ROOT

SYMBOL = ROOT / "ip" / "xschem" / "tabrix.sym"


def symbol_pins(text):
    return re.findall(r"^B 5 [-0-9. ]+\{name=(\w+) ", text, re.MULTILINE)


def test_pins_in_the_order_of_the_subckt():
    top = (ROOT / "netlist" / "tabrix.spice").read_text()
    ports = re.search(r"^\.subckt tabrix (.*)$", top, re.MULTILINE).group(1).split()
    assert symbol_pins(SYMBOL.read_text()) == ports


def test_parameters_and_call():
    text = SYMBOL.read_text()
    assert 'format="@name @pinlist tabrix winding=@winding rdc=@rdc"' in text
    assert 'template="name=x1 winding=1 rdc=1"' in text
    # a primitive is netlisted from its format and never descended into
    assert "type=primitive" in text
