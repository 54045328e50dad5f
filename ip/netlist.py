"""Writes Tabrix as one includable netlist: the top level, its lumped models and every leaf cell."""

import argparse
import re
import sys
from pathlib import Path

KIT = "sky130_fd_pr__"
PARAMETER = re.compile(r"\s+[A-Za-z_][\w.]*\s*=")
TOP = "tabrix"
PREFIX = "tabrix_"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|[tgkmunpfa])?"


class NetlistError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read ({error.strerror})") from None


def keyword(line):
    words = line.split()
    return words[0].lower() if words else ""


def inline(path):
    """Lines of a netlist with each .include replaced by the file it names."""
    lines = []
    for line in read(path).splitlines():
        if keyword(line) == ".include":
            words = line.split()
            if len(words) != 2:
                raise NetlistError(f"{path}: cannot parse '{line.strip()}'")
            lines += inline(Path(path).parent / words[1].strip("'\""))
        elif keyword(line) in (".lib", ".end"):
            raise NetlistError(f"{path}: '{line.strip()}' has no place in an includable netlist")
        else:
            lines.append(line)
    return lines


def leaf(path):
    """Lines of a leaf netlist as xschem writes it (subckt lines commented out) or as Magic does.
    xschem's sch_path comment is dropped because it names the folder of the build."""
    lines = []
    for line in read(path).splitlines():
        if re.match(r"\*\*\.(subckt|ends)\b", line, re.IGNORECASE):
            line = line[2:]
        if keyword(line) == ".end" or line.startswith("** sch_path:"):
            continue
        if keyword(line) in (".include", ".lib"):
            raise NetlistError(f"{path}: '{line.strip()}' would reach outside the netlist")
        lines.append(line)
    return lines


def spans(lines):
    """[(first, last, card)]: each logical line with the range of lines it takes, comments dropped
    and continuations joined."""
    found = []
    for number, line in enumerate(lines):
        line = re.split(r";|\s\$\s", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and found:
            first, _, card = found[-1]
            found[-1] = (first, number, card + " " + line[1:].strip())
        else:
            found.append((number, number, line))
    return found


def cards(lines):
    return [card for _, _, card in spans(lines)]


def positional(card):
    return PARAMETER.split(" " + card, maxsplit=1)[0].split()


def subcircuits(lines):
    """{name: ports} of every .subckt card."""
    found = {}
    for card in cards(lines):
        if keyword(card) == ".subckt":
            words = positional(card)
            if len(words) < 2:
                raise NetlistError(f"cannot parse '{card}'")
            name = words[1].lower()
            if name in found:
                raise NetlistError(f"subckt {name} is defined twice")
            found[name] = [port.lower() for port in words[2:]]
    return found


def schematic_ports(folder, name):
    """Ports of a cell in xschem's netlist of it, whose .subckt line is commented out."""
    ports = subcircuits(leaf(Path(folder) / f"{name}.spice")).get(name)
    if ports is None:
        raise NetlistError(f"{folder}/{name}.spice defines no subckt {name}")
    return ports


def check_instances(lines, defined):
    """Every X card names a kit device or a subckt of this netlist, with its number of ports."""
    for card in cards(lines):
        if card[0] not in "xX":
            continue
        words = positional(card)
        model = words[-1].lower()
        if model.startswith(KIT):
            continue
        if model not in defined:
            raise NetlistError(f"{words[0]} calls subckt {model}, which the netlist does not define")
        if len(words) - 2 != len(defined[model]):
            raise NetlistError(f"{words[0]} gives {len(words) - 2} nodes to {model}, "
                               f"which has {len(defined[model])} ports")


def split_card(card):
    """(positional words, the name=value tail) of a card."""
    match = PARAMETER.search(" " + card)
    cut = match.start() if match else len(card) + 1
    return (" " + card)[:cut].split(), (" " + card)[cut:]


def declared(card):
    """Parameter names that a .subckt or .param card declares."""
    return [name.lower() for name in re.findall(r"([A-Za-z_]\w*)\s*=", split_card(card)[1]
                                                 if keyword(card) == ".subckt" else card[6:])]


def global_values(card):
    """[(name, value)] of a .param card outside every subckt, each value a plain number."""
    rest = card[len(".param"):]
    if not re.fullmatch(rf"(\s*[A-Za-z_]\w*\s*=\s*{NUMBER})+\s*", rest, re.IGNORECASE):
        raise NetlistError(f"'{card}' is not a plain number, so it cannot become a parameter of {TOP}")
    return [(name.lower(), value) for name, value in
            re.findall(rf"([A-Za-z_]\w*)\s*=\s*({NUMBER})", rest, re.IGNORECASE)]


def rename(lines):
    """Lines with every subckt but the top renamed tabrix_NAME and every global .param made a
    parameter of the top, so that none of the netlist's names can meet a testbench's."""
    found = spans(lines)

    # subckts, what sits in each, and the global parameters
    owner = []
    scope = {}
    values = {}
    current = None
    for _, _, card in found:
        word = keyword(card)
        if word == ".subckt":
            words = positional(card)
            if current is not None:
                raise NetlistError(f"subckt {words[1]} is defined inside subckt {current}")
            current = words[1].lower()
            if current in scope:
                raise NetlistError(f"subckt {current} is defined twice")
            scope[current] = set(declared(card))
        elif word == ".ends":
            if current is None:
                raise NetlistError(f"'{card}' closes no subckt")
        elif word == ".param" and current is None:
            for name, value in global_values(card):
                if name in values:
                    raise NetlistError(f"global parameter {name} is set twice")
                values[name] = value
        elif word == ".param":
            scope[current] |= set(declared(card))
        elif word.startswith("."):
            raise NetlistError(f"'{card}' cannot be renamed safely")
        elif current is None:
            raise NetlistError(f"'{card}' lies outside every subckt")
        owner.append(current)
        if word == ".ends":
            current = None
    if current is not None:
        raise NetlistError(f"subckt {current} has no .ends")
    if TOP not in scope:
        raise NetlistError(f"the netlist defines no subckt {TOP}")

    # new names
    names = {}
    for name in scope:
        if name.startswith(KIT):
            raise NetlistError(f"subckt {name} takes a name of the kit")
        names[name] = name if name == TOP or name.startswith(PREFIX) else PREFIX + name
    for name, new in names.items():
        if new != name and new in scope:
            raise NetlistError(f"subckt {name} would become {new}, which the netlist defines too")

    # The global values can move into the top only if no other subckt reads them.
    for name in values:
        if name in scope[TOP]:
            raise NetlistError(f"global parameter {name} is also a parameter of subckt {TOP}")
        for (_, _, card), cell in zip(found, owner):
            if cell not in (None, TOP) and name not in scope[cell] and \
                    re.search(rf"(?<!\w){name}(?!\w)", card, re.IGNORECASE):
                raise NetlistError(f"subckt {cell} reads global parameter {name}, which can only "
                                   f"become a parameter of {TOP}")

    # rewrite the cards that change
    replaced = {}
    for (first, last, card), cell in zip(found, owner):
        word = keyword(card)
        words, tail = split_card(card)
        if word == ".subckt":
            words[1] = names[words[1].lower()]
            if words[1] == TOP:
                tail += "".join(f" {name}={value}" for name, value in values.items())
        elif word == ".ends" and len(words) > 1:
            words[1] = names.get(words[1].lower(), words[1])
        elif word == ".param" and cell is None:
            replaced[first] = last, [f"* {name}={value} is a parameter of subckt {TOP}"
                                     for name, value in global_values(card)]
            continue
        elif card[0] in "xX" and words[-1].lower() in names:
            words[-1] = names[words[-1].lower()]
        else:
            continue
        text = " ".join(words) + tail
        if text != card:
            replaced[first] = last, [text]

    renamed = []
    skip = -1
    for number, line in enumerate(lines):
        if number in replaced:
            skip, new = replaced[number]
            renamed += new
        elif number > skip:
            renamed.append(line)
    return renamed


def build(top, cells, schematics, view):
    lines = []
    for path in cells:
        found = leaf(path)
        if not subcircuits(found):
            raise NetlistError(f"{path} defines no subckt")
        for name, ports in subcircuits(found).items():
            expected = schematic_ports(schematics, name)
            if ports != expected:
                raise NetlistError(f"{path}: ports of {name} ({' '.join(ports)}) differ from "
                                   f"the schematic's ({' '.join(expected)})")
        lines += found + [""]
    lines += inline(top)
    if TOP not in subcircuits(lines):
        raise NetlistError(f"{top} defines no subckt {TOP}")
    check_instances(lines, subcircuits(lines))

    lines = rename(lines)
    check_instances(lines, subcircuits(lines))

    call = next(card for card in cards(lines)
                if keyword(card) == ".subckt" and positional(card)[1].lower() == TOP)
    words, tail = split_card(call)
    header = [f"* Tabrix IP, {view} core: generated by ip/netlist.py (make ip), do not edit",
              "* Include it after a corner, e.g. .lib \"tabrix_corners.lib\" tt (make ip writes it beside this file)",
              f"* Call: x1 {' '.join(words[2:])} {TOP}{tail}",
              f"* Every other subckt here is named {PREFIX}*", ""]
    return "\n".join(header + lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top", help="top-level netlist (netlist/tabrix.spice)")
    parser.add_argument("cells", nargs="*", help="leaf netlists, xschem's or extracted")
    parser.add_argument("--schematics", required=True, help="folder of xschem's leaf netlists")
    parser.add_argument("--view", required=True, choices=["extracted", "schematic"])
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args()
    try:
        text = build(arguments.top, arguments.cells, arguments.schematics, arguments.view)
    except NetlistError as error:
        sys.exit(f"ip/netlist.py: {error}")
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)


if __name__ == "__main__":
    main()
