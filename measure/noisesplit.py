"""Output noise of the amplifier by source, from an ASCII raw file of a noise analysis whose summary
holds every generator, with the core's devices named as in its extracted netlist."""

import math
import re
from pathlib import Path

from wrdata import InputError

# in the order of the printed table
GROUPS = ["M1A, M1B", "gate wiring", "source wiring", "drain and load wiring", "other core wiring",
          "loads R_LA, R_LB", "gate bias R_GA, R_GB", "followers", "follower sinks", "follower bias", "buffer wiring",
          "primary loss", "secondary loss", "bondwires", "pads", "bias and the rest"]
GATES, SOURCES, DRAINS = ("ga", "gb"), ("sp", "sn"), ("dp", "dn", "xp", "xn")


def read_raw(path):
    """(frequencies, {variable: [value per point]}) of an ASCII raw file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [line.split()[1] for line in lines[start:start + count]]
        words = " ".join(lines[lines.index("Values:") + 1:]).split()
        numbers = [float(word) for word in words]
    except (StopIteration, ValueError, IndexError):
        raise InputError(f"{path}: not an ASCII raw file") from None
    # each point is its index, then one value of every variable
    if len(names) != count or len(numbers) != points * (count + 1):
        raise InputError(f"{path}: expected {points} points of {count} values")
    rows = [numbers[point * (count + 1) + 1:(point + 1) * (count + 1)] for point in range(points)]
    data = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    if "frequency" not in data or "onoise_spectrum" not in data:
        raise InputError(f"{path}: no frequency or onoise_spectrum")
    return data.pop("frequency"), data


def subckt_cards(path, name, models=None):
    """{lower-case instance name: [node, ...]} of the X and R cards of subckt NAME, or None when the
    file does not define it. A dict given as models gets each X card's model."""
    try:
        text = Path(path).read_text().replace("\n+", " ")
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})") from None
    body = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        return None
    cards = {}
    for line in body[0].splitlines()[1:-1]:
        words = line.split()
        if words and words[0][0] in "XxRr":
            nodes = [word for word in words[1:] if "=" not in word and not word.startswith("sky130")]
            if words[0][0] in "Rr":
                nodes = nodes[:2]
            elif models is not None:
                models[words[0].lower()] = next((word.lower() for word in words[1:]
                                                 if word.lower().startswith("sky130")), "")
            cards[words[0].lower()] = [node.split("__")[0].lower() for node in nodes]
    return cards


def core_cards(path):
    cards = subckt_cards(path, "core")
    if cards is None:
        raise InputError(f"{path}: no .subckt core")
    return cards


def bias_resistors(cards, models, gates):
    """Poly resistors on the chains from the followers' gates: a chain goes on through a node that
    only two poly resistors touch, as between the strips of one bent resistor."""
    poly = {name for name, model in models.items() if "res_generic_po" in model}
    touching = {}
    for name, nodes in cards.items():
        if name.startswith("rw") and len(set(nodes)) == 1:
            continue
        for node in set(nodes):
            touching.setdefault(node, set()).add(name)
    found, todo = set(), list(gates)
    while todo:
        node = todo.pop()
        for name in touching.get(node, ()):
            if name not in poly or name in found:
                continue
            found.add(name)
            for other in cards[name]:
                if other != node and touching[other] <= poly and len(touching[other]) == 2:
                    todo.append(other)
    return found


def buffer_group(name, cards, models):
    """Group of a device of the drawn buffer, found by its nets: the followers' fingers run between
    vdd and an output (Magic orders drain and source either way), the sinks from an output to vss,
    and the bias resistors from a follower's gate."""
    nodes = cards.get(name)
    if nodes is None:
        raise InputError(f"xbuf.{name} is not in the buffer's netlist")
    outputs = {"outp", "outn"}

    def follower(card):
        ends = {card[0], card[2]} if len(card) >= 4 else set()
        return "vdd" in ends and len(ends & outputs) == 1

    gates = {card[1] for card in cards.values() if follower(card)}
    if name.startswith("rw"):
        return "buffer wiring"
    if follower(nodes):
        return "followers"
    if len(nodes) == 2 and set(nodes) & outputs and "vss" in nodes:
        return "follower sinks"
    if name in bias_resistors(cards, models, gates):
        return "follower bias"
    return "bias and the rest"


def group(device, cards, buffer=None, models=None):
    """Group of one device's total contribution (onoise.m.PATH, onoise_r.PATH or onoise_d.PATH)."""
    head, _, path = device.partition(".")
    if head == "onoise":
        path = path.partition(".")[2]
    parts = path.split(".")
    if len(parts) < 3 or parts[0] != "xdut":
        return "bias and the rest"
    block, name = parts[1], parts[2]
    if block == "xcore":
        nodes = cards.get(name)
        if nodes is None:
            raise InputError(f"{device}: {name} is not in the core's netlist")
        if name.startswith("rw"):
            net = nodes[0]
            if net in GATES:
                return "gate wiring"
            if net in SOURCES:
                return "source wiring"
            return "drain and load wiring" if net in DRAINS else "other core wiring"
        if "nfet" in parts[-1] and len(nodes) >= 4 and nodes[1] in GATES:
            return "M1A, M1B"
        if "res_generic_po" in parts[-1]:
            if set(nodes) & {"xp", "xn"}:
                return "loads R_LA, R_LB"
            if set(nodes) & set(GATES):
                return "gate bias R_GA, R_GB"
        return "bias and the rest"
    if block == "xbuf" and buffer is not None:
        return buffer_group(name, buffer, models or {})
    if block == "xbuf":
        return {"xmfa": "followers", "xmfb": "followers", "xrka": "follower sinks",
                "xrkb": "follower sinks", "xrba": "follower bias", "xrbb": "follower bias"}.get(
                    name, "bias and the rest")
    if block in ("xtp", "xtn"):
        return "primary loss" if name in ("rp", "rxp") else "secondary loss"
    if block in ("xbwp", "xbwn"):
        return "bondwires"
    if block in ("xpadp", "xpadn"):
        return "pads"
    return "bias and the rest"


def split(raw, netlist):
    """(frequencies, {group: [share of the output noise power per point]})."""
    frequencies, data = read_raw(raw)
    cards = core_cards(netlist)
    models = {}
    buffer = subckt_cards(netlist, "buffer", models)
    # a generator inside a device is named after the device's total, as onoise.m.X.id or onoise_r.X_thermal
    noisy = {name for name in data if name.startswith("onoise") and name != "onoise_spectrum"}
    totals = [name for name in noisy
              if not any(name[:cut] in noisy for cut in range(1, len(name)) if name[cut] in "._")]
    if not totals:
        raise InputError(f"{raw}: no generator in the summary")
    power = {name: [0.0] * len(frequencies) for name in GROUPS}
    for device in totals:
        target = power[group(device, cards, buffer, models)]
        for index, density in enumerate(data[device]):
            target[index] += density ** 2
    spectrum = [density ** 2 for density in data["onoise_spectrum"]]
    for index, total in enumerate(spectrum):
        found = sum(power[name][index] for name in GROUPS)
        if not math.isclose(found, total, rel_tol=1e-3):
            raise InputError(f"{raw}: the generators add to {found:.4g}, the spectrum is {total:.4g} "
                             f"V^2/Hz at {frequencies[index]:.4g} Hz")
    return frequencies, {name: [value / spectrum[index] for index, value in enumerate(values)]
                         for name, values in power.items()}
