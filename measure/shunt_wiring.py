import argparse
import sys

import wrdata
from wiring import capacitance, coupling, mismatch, net_of, network_resistance, read_netlist
from wrdata import InputError

# the shunt's path, one piece of wiring a row: (figure, title, net, from, to)
PIECES = [
    ("plate", "Bottom plate to the poly half", "plate", "mim", "head"),
    ("drain", "Poly half to the switch", "drain", "head", "switch"),
    ("middle", "Switch to the middle of the shunt", "middle", "switch", "label"),
]
# mismatch targets of the input pair's mirror check (measure/wiring.py)
TARGET_PCT = {"ohm": 5.0, "fF": 2.0}


def one(found, what):
    if len(found) != 1:
        raise InputError(f"{len(found)} {what}, not one")
    return found[0]


def half(netlist, load, plate, drain, middle):
    """Wiring resistance of each piece of one shunt half, from the MIM on load to the label of
    the middle net, and the capacitances of its inner nets."""
    def nets(terminals):
        return {net_of(node) for node in terminals}

    for net in (plate, drain, middle):
        if not any(net_of(node) == net for resistor in netlist.resistors for node in resistor[:2]):
            raise InputError(f'no resistor on net {net}: extract with parasitics = "rc"')

    mim = one([terminals for terminals, model in netlist.devices
               if "cap_mim" in model and nets(terminals) == {load, plate}],
              f"MIMs between {load} and {plate}")
    head = one([terminals for terminals, model in netlist.devices
                if "res_generic" in model and nets(terminals) == {plate, drain}],
               f"poly halves between {plate} and {drain}")
    switch = one([terminals for terminals in netlist.transistors
                  if {net_of(terminals[0]), net_of(terminals[2])} == {drain, middle}],
                 f"switches between {drain} and {middle}")
    if middle not in netlist.nodes:
        raise InputError(f"no label node {middle!r} in the netlist")

    def on(terminals, net):
        return one([node for node in terminals if net_of(node) == net], f"terminals on {net}")

    ends = {
        "plate": (on(mim, plate), on(head, plate)),
        "drain": (on(head, drain), on([switch[0], switch[2]], drain)),
        "middle": (on([switch[0], switch[2]], middle), middle),
    }
    figures = {name: network_resistance(netlist, ends[name][0], [ends[name][1]]) for name, *_ in PIECES}
    figures["series"] = sum(figures[name] for name, *_ in PIECES)
    figures["plate_capacitance"] = capacitance(netlist, plate) * 1e15
    figures["drain_capacitance"] = capacitance(netlist, drain) * 1e15
    figures["load_coupling"] = coupling(netlist, load, plate) * 1e15
    return figures


ROWS = [(name, title, "ohm") for name, title, *_ in PIECES] + [
    ("series", "Series wiring of the half", "ohm"),
    ("plate_capacitance", "Wiring capacitance of the bottom plate's net", "fF"),
    ("drain_capacitance", "Wiring capacitance of the switch's drain net", "fF"),
    ("load_coupling", "Coupling of the load node to the bottom plate's net", "fF"),
]


def main():
    parser = argparse.ArgumentParser(
        description="Wiring of the two low-gain shunt halves against each other, from Magic's RC netlist.")
    parser.add_argument("netlist")
    parser.add_argument("--load", nargs=2, default=["xp", "xn"], metavar=("A", "B"))
    parser.add_argument("--plate", nargs=2, default=["shp", "shn"], metavar=("A", "B"))
    parser.add_argument("--drain", nargs=2, default=["swp", "swn"], metavar=("A", "B"))
    parser.add_argument("--middle", default="swm")
    parser.add_argument("--markdown", action="store_true", help="print a table instead of the figures")
    arguments = parser.parse_args()
    netlist = read_netlist(arguments.netlist)
    sides = [half(netlist, load, plate, drain, arguments.middle)
             for load, plate, drain in zip(arguments.load, arguments.plate, arguments.drain)]

    if arguments.markdown:
        print(f"| Shunt half | {arguments.load[0]} side | {arguments.load[1]} side | Mismatch | Target | Met |")
        print("|---|---|---|---|---|---|")
        for name, title, unit in ROWS:
            a, b = sides[0][name], sides[1][name]
            spread = mismatch(a, b)
            met = "yes" if spread <= TARGET_PCT[unit] else "no"
            print(f"| {title} | {a:.2f} {unit} | {b:.2f} {unit} | {spread:.2f} % | {TARGET_PCT[unit]:g} % | {met} |")
        return
    for name, _, unit in ROWS:
        for side, figures in zip("ab", sides):
            wrdata.figure(f"{name}_{side}_{unit.lower()}", figures[name])
        wrdata.figure(f"{name}_mismatch_pct", mismatch(sides[0][name], sides[1][name]))


if __name__ == "__main__":
    try:
        main()
    except InputError as error:
        sys.exit(f"shunt_wiring: {error}")
