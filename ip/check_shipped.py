"""Checks that the cells in the IP netlist are, card for card, the cells that a signoff run simulated."""

import argparse
import sys
from pathlib import Path

from netlist import PREFIX, NetlistError, keyword, read, spans, split_card


def block(lines, name, path):
    """The cards of subckt NAME, continuations joined and comments dropped."""
    found, inside = [], False
    for _, _, card in spans(lines):
        word = keyword(card)
        if word == ".subckt" and split_card(card)[0][1].lower() == name:
            if found:
                raise NetlistError(f"{path} defines subckt {name} twice")
            inside = True
        if inside:
            found.append(card)
            if word == ".ends":
                inside = False
    if not found:
        raise NetlistError(f"{path} defines no subckt {name}")
    if inside:
        raise NetlistError(f"{path}: subckt {name} has no .ends")
    return found


def as_shipped(cards, renamed):
    """The simulated cards with the subckt names that ip/netlist.py gives them."""
    shipped = []
    for card in cards:
        words, tail = split_card(card)
        word = keyword(card)
        if word == ".subckt":
            words[1] = renamed.get(words[1].lower(), words[1])
        elif word == ".ends":
            words = words[:1]
        elif card[0] in "xX" and words[-1].lower() in renamed:
            words[-1] = renamed[words[-1].lower()]
        shipped.append(" ".join(words) + tail)
    return shipped


def compare(simulated, shipped, name, source):
    # signoff writes the schematics' parameter names in lower case, and SPICE reads either
    if [card.lower() for card in simulated] == [card.lower() for card in shipped]:
        return
    for number, (left, right) in enumerate(zip(simulated, shipped), 1):
        if left.lower() != right.lower():
            raise NetlistError(f"subckt {name}, card {number}: the IP has '{right}', {source} has '{left}'")
    raise NetlistError(f"subckt {name}: the IP has {len(shipped)} cards, {source} has {len(simulated)}")


def check(ip, runs, cells):
    ip_lines = read(ip).splitlines()
    renamed = {cell: PREFIX + cell for cell in cells}
    shipped = {cell: [card if keyword(card) != ".ends" else ".ends"
                      for card in block(ip_lines, renamed[cell], ip)] for cell in cells}
    folders = sorted(path for path in Path(runs).iterdir() if path.is_dir()) if Path(runs).is_dir() else []
    if not folders:
        raise NetlistError(f"{runs} holds no run folder")
    for folder in folders:
        path = folder / "cells.spice"
        lines = read(path).splitlines()
        for cell in cells:
            compare(as_shipped(block(lines, cell, path), renamed), shipped[cell], cell, path)
    return len(folders)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("ip", help="the IP netlist (build/ip/tabrix_ip.spice)")
    parser.add_argument("runs", help="a bench's folder in a signoff run, with CORNER/cells.spice")
    parser.add_argument("cells", nargs="+", help="cells to compare, by their names in the run")
    arguments = parser.parse_args()
    try:
        count = check(arguments.ip, arguments.runs, [cell.lower() for cell in arguments.cells])
    except NetlistError as error:
        sys.exit(f"ip/check_shipped.py: {error}")
    print(f"{', '.join(arguments.cells)} in {arguments.ip}: as simulated in all {count} runs of {arguments.runs}")


if __name__ == "__main__":
    main()
