import argparse
import sys
import textwrap
from collections import defaultdict
from types import SimpleNamespace

import numpy as np

import wrdata
from wrdata import InputError


class Netlist:
    def __init__(self):
        self.resistors = []
        self.capacitors = []
        self.transistors = []
        self.devices = []
        self.nodes = set()


def net_of(node):
    return node.split("__", 1)[0]


def number(path, line_number, field):
    try:
        return float(field)
    except ValueError:
        raise InputError(f"{path}: line {line_number}: value {field!r} is not a number") from None


def joined_lines(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    lines = []
    for line_number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise InputError(f"{path}: line {line_number}: continuation with no line before it")
            lines[-1][1].extend(line[1:].split())
        else:
            lines.append((line_number, line.split()))
    return lines


def read_netlist(path):
    netlist = Netlist()
    for line_number, fields in joined_lines(path):
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword in (".subckt", ".ends", ".end"):
            continue
        if keyword[0] in "rc" and len(fields) == 4:
            value = number(path, line_number, fields[3])
            if value < 0 or (keyword[0] == "r" and value == 0):
                raise InputError(f"{path}: line {line_number}: {fields[0]} has value {fields[3]}")
            elements = netlist.resistors if keyword[0] == "r" else netlist.capacitors
            elements.append((fields[1], fields[2], value))
            netlist.nodes.update(fields[1:3])
            continue
        if keyword[0] == "x":
            plain = [field for field in fields[1:] if "=" not in field]
            if len(plain) < 2 or any("=" not in field for field in fields[len(plain) + 1:]):
                raise InputError(f"{path}: line {line_number}: cannot read device {fields[0]}")
            terminals, model = plain[:-1], plain[-1]
            netlist.nodes.update(terminals)
            netlist.devices.append((terminals, model))
            if "fet" in model:
                if len(terminals) != 4:
                    raise InputError(f"{path}: line {line_number}: {fields[0]} ({model}) "
                                     f"has {len(terminals)} terminals, not 4")
                netlist.transistors.append(terminals)
            continue
        raise InputError(f"{path}: line {line_number}: cannot read {' '.join(fields)[:60]!r}")
    return netlist


def side_terminals(netlist, gate_net, source_net, net):
    """Terminals on net of the MOS fingers with their gate on gate_net and a source on source_net."""
    terminals = []
    matched = False
    for drain, gate, source, _ in netlist.transistors:
        if net_of(gate) != gate_net or source_net not in (net_of(drain), net_of(source)):
            continue
        matched = True
        ends = [gate] if net == gate_net else [drain, source]
        terminals.extend(node for node in ends if net_of(node) == net)
    if not matched:
        raise InputError(f"no MOS device has its gate on {gate_net} and a source on {source_net}")
    if not terminals:
        raise InputError(f"no MOS device with its gate on {gate_net} has a terminal on {net}")
    return terminals


def fingers(netlist, gate_net, source_net):
    return sum(1 for drain, gate, source, _ in netlist.transistors
               if net_of(gate) == gate_net and source_net in (net_of(drain), net_of(source)))


def resistance_to_terminals(netlist, port, terminals):
    if port not in netlist.nodes:
        raise InputError(f"no port node {port!r} in the netlist")
    if not any(net_of(node) == port for resistor in netlist.resistors for node in resistor[:2]):
        raise InputError(f'no resistor on net {port}: extract with parasitics = "rc"')
    return network_resistance(netlist, port, terminals)


def network_resistance(netlist, port, terminals):
    """Resistance from the node port to the nodes terminals, shorted together, through the
    extracted resistors."""
    terminals = set(terminals)
    if port in terminals:
        return 0.0

    # connected piece of the port
    neighbours = defaultdict(list)
    for first, second, _ in netlist.resistors:
        neighbours[first].append(second)
        neighbours[second].append(first)
    reached = {port}
    frontier = [port]
    while frontier:
        node = frontier.pop()
        for other in neighbours[node]:
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    stranded = sorted(terminals - reached)
    if stranded:
        raise InputError(f"{len(stranded)} of {len(terminals)} terminals have no resistor path "
                         f"to {port}, e.g. {stranded[0]}")

    # terminals shorted together as the reference node
    free = sorted(reached - terminals)
    index = {node: position for position, node in enumerate(free)}
    conductance = np.zeros((len(free), len(free)))
    for first, second, ohms in netlist.resistors:
        if first not in reached:
            continue
        ends = [index.get(first), index.get(second)]
        for end in ends:
            if end is not None:
                conductance[end, end] += 1.0 / ohms
        if None not in ends and ends[0] != ends[1]:
            conductance[ends[0], ends[1]] -= 1.0 / ohms
            conductance[ends[1], ends[0]] -= 1.0 / ohms
    current = np.zeros(len(free))
    current[index[port]] = 1.0
    try:
        voltage = np.linalg.solve(conductance, current)
    except np.linalg.LinAlgError:
        raise InputError(f"the resistor network of {port} cannot be solved") from None
    return float(voltage[index[port]])


def coupling(netlist, first_net, second_net):
    total = 0.0
    for first, second, farads in netlist.capacitors:
        nets = {net_of(first), net_of(second)}
        if nets == {first_net, second_net}:
            total += farads
    return total


def capacitance(netlist, net):
    """Every extracted capacitor from the net to vss or to another net, summed."""
    if not any(net_of(node) == net for node in netlist.nodes):
        raise InputError(f"no net {net!r} in the netlist")
    total = sum(farads for first, second, farads in netlist.capacitors
                if (net_of(first) == net) != (net_of(second) == net))
    if total == 0:
        raise InputError(f"no capacitor on net {net}: extract with capacitance")
    return total


def mismatch(first, second):
    """|a - b| over the mean of a and b, in percent."""
    if first == second:
        return 0.0
    return abs(first - second) / ((first + second) / 2) * 100


BUDGETS = [
    ("gate_wiring", "Gate wiring, {a.gate} ({b.gate}) to every finger gate", "ohm", 2.0),
    ("source_wiring", "Source wiring, {a.source} ({b.source}) to every finger source", "ohm", 1.0),
    ("drain_gate", "Drain to own gate coupling, {a.drain}-{a.gate} ({b.drain}-{b.gate})", "fF", 2.0),
    ("drain_capacitance", "Wiring capacitance of {a.drain} ({b.drain})", "fF", 10.0),
]
SYMMETRY = [
    ("gate_wiring", "Gate wiring", "gate", "ohm", 5.0),
    ("source_wiring", "Source wiring", "source", "ohm", 5.0),
    ("drain_wiring", "Drain wiring", "drain", "ohm", 5.0),
    ("gate_capacitance", "Wiring capacitance", "gate", "fF", 2.0),
    ("source_capacitance", "Wiring capacitance", "source", "fF", 2.0),
    ("drain_capacitance", "Wiring capacitance", "drain", "fF", 2.0),
    ("load_capacitance", "Wiring capacitance", "load", "fF", 2.0),
]
NOTE = ("Wiring resistance is solved from the port to every finger terminal of its side at once, with "
        "the terminals shorted together. Wiring capacitance is the sum of the extracted capacitors with "
        "one end on the net, to vss and to other nets. The devices' junctions and MIM plates stay out. "
        "Mismatch is the difference between the two sides over their mean.")


def markdown(figures, nets):
    a, b = [SimpleNamespace(**{role: pair[index] for role, pair in nets.items()}) for index in (0, 1)]

    def met(flag):
        return "yes" if flag else "no"

    lines = [f"| Figure | Side a ({a.gate}, {a.source}, {a.drain}) | Side b ({b.gate}, {b.source}, {b.drain}) "
             "| Budget | Met |",
             "|---|---|---|---|---|"]
    for name, title, unit, budget in BUDGETS:
        values = figures[name]
        lines.append(f"| {title.format(a=a, b=b)} | {values['a']:.2f} {unit} | {values['b']:.2f} {unit} "
                     f"| {budget:g} {unit} a side | {met(max(values.values()) <= budget)} |")

    lines += ["", "| Mirror pair | Side a | Side b | Mismatch | Larger | Target | Met |",
              "|---|---|---|---|---|---|---|"]
    for name, title, role, unit, target in SYMMETRY:
        values = figures[name]
        spread = figures[f"{name}_mismatch"]
        larger = nets[role][values["b"] > values["a"]] if f"{spread:.2f}" != "0.00" else "equal"
        lines.append(f"| {title}, {nets[role][0]} and {nets[role][1]} | {values['a']:.2f} {unit} "
                     f"| {values['b']:.2f} {unit} | {spread:.2f} % | {larger} | {target:g} % "
                     f"| {met(spread <= target)} |")
    return "\n".join(lines + [""] + textwrap.wrap(NOTE, 100))


def main():
    parser = argparse.ArgumentParser(
        description="Wiring resistance, coupling and capacitance of the core's input pair against "
                    "their budgets and the mirror symmetry, from Magic's RC netlist.")
    parser.add_argument("netlist")
    parser.add_argument("--gate", nargs=2, default=["ga", "gb"], metavar=("A", "B"))
    parser.add_argument("--source", nargs=2, default=["sp", "sn"], metavar=("A", "B"))
    parser.add_argument("--drain", nargs=2, default=["dp", "dn"], metavar=("A", "B"))
    parser.add_argument("--load", nargs=2, default=["xp", "xn"], metavar=("A", "B"))
    parser.add_argument("--markdown", action="store_true",
                        help="print the budget and symmetry tables instead of the figures")
    arguments = parser.parse_args()
    netlist = read_netlist(arguments.netlist)
    nets = {"gate": arguments.gate, "source": arguments.source, "drain": arguments.drain,
            "load": arguments.load}

    figures = defaultdict(dict)
    for side, gate, source, drain, load in zip("ab", *nets.values()):
        for role, net in (("gate", gate), ("source", source), ("drain", drain)):
            terminals = side_terminals(netlist, gate, source, net)
            figures[f"{role}_wiring"][side] = resistance_to_terminals(netlist, net, terminals)
        figures["drain_gate"][side] = coupling(netlist, drain, gate) * 1e15
        for role, net in (("gate", gate), ("source", source), ("drain", drain), ("load", load)):
            figures[f"{role}_capacitance"][side] = capacitance(netlist, net) * 1e15
        figures["fingers"][side] = fingers(netlist, gate, source)
    for name, *_ in SYMMETRY:
        figures[f"{name}_mismatch"] = mismatch(figures[name]["a"], figures[name]["b"])

    if arguments.markdown:
        print(markdown(figures, nets))
        return
    for name, unit in (("gate_wiring", "ohm"), ("source_wiring", "ohm"), ("drain_wiring", "ohm"),
                       ("drain_gate", "ff"), ("gate_capacitance", "ff"), ("source_capacitance", "ff"),
                       ("drain_capacitance", "ff"), ("load_capacitance", "ff")):
        for side in "ab":
            wrdata.figure(f"{name}_{side}_{unit}", figures[name][side])
        wrdata.figure(f"{name}_worst_{unit}", max(figures[name].values()))
    for name, *_ in SYMMETRY:
        wrdata.figure(f"{name}_mismatch_pct", figures[f"{name}_mismatch"])
    for side in "ab":
        wrdata.figure(f"fingers_{side}", figures["fingers"][side])


if __name__ == "__main__":
    try:
        main()
    except InputError as error:
        sys.exit(f"wiring: {error}")
