"""Writes the buffer's own extracted netlist: Magic's RC extraction with the wells' junctions added.

Magic's sky130 technology has no device for a p-well inside a deep n-well, and it extracts only
an area overlap capacitance between the two. We size the kit's pw2dn junction (tt parameters) from
the drawn p-well's area and perimeter at a stated reverse bias, take off what Magic already holds,
and add the rest as a linear capacitor from the well's net to the deep n-well's net.
"""

import argparse
import os
import re
import sys
from pathlib import Path


MODEL = "libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_pw2dn.model.spice"
CORNER = "libs.tech/ngspice/corners/tt/nonfet.spice"
TECH = "libs.tech/magic/sky130A.tech"
PREFIX = "sky130_fd_pr__model__parasitic__diode_pw2dn__"
UNIT_UM = 0.005


class InputError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise InputError(f"cannot read {what} {path}: {error.strerror}") from None


# Layout: p-well rectangles and the points that name their nets

def read_wells(path):
    text = read_text(path, "layout")
    if not text.startswith("magic\n"):
        raise InputError(f"{path}: not a Magic layout")
    if not re.search(r"^magscale 1 2$", text, re.M):
        raise InputError(f"{path}: expected magscale 1 2 (0.005 um a unit)")
    rects, labels, layer = [], [], None
    for number, line in enumerate(text.splitlines(), 1):
        section = re.fullmatch(r"<< (\S+) >>", line)
        if section:
            layer = section.group(1)
            continue
        fields = line.split()
        if layer == "pwell" and fields[:1] == ["rect"]:
            if len(fields) != 5:
                raise InputError(f"{path}:{number}: garbled rect")
            try:
                rects.append(tuple(int(value) for value in fields[1:]))
            except ValueError:
                raise InputError(f"{path}:{number}: garbled rect") from None
        elif layer == "properties" and fields[:2] == ["string", "well_nets"]:
            points = fields[2:]
            if not points or len(points) % 3:
                raise InputError(f"{path}:{number}: garbled well_nets, expected net x y ...")
            for i in range(0, len(points), 3):
                try:
                    x, y = float(points[i + 1]) / UNIT_UM, float(points[i + 2]) / UNIT_UM
                except ValueError:
                    raise InputError(f"{path}:{number}: garbled well_nets, expected net x y ...") from None
                labels.append((points[i], x, y))
    if layer != "end":
        raise InputError(f"{path}: no << end >>, the file is cut short")
    if not rects:
        raise InputError(f"{path}: no p-well drawn")
    if not labels:
        raise InputError(f"{path}: no well_nets property names the p-wells' nets")
    return regions(rects, labels, path)


def regions(rects, labels, path):
    """Area (um^2) and perimeter (um) of each connected p-well, keyed by its label."""
    xs = sorted({x for r in rects for x in (r[0], r[2])})
    ys = sorted({y for r in rects for y in (r[1], r[3])})
    filled = set()
    for x1, y1, x2, y2 in rects:
        for i in range(xs.index(x1), xs.index(x2)):
            for j in range(ys.index(y1), ys.index(y2)):
                filled.add((i, j))

    found = {}
    seen = set()
    for start in sorted(filled):
        if start in seen:
            continue
        cells, todo = [], [start]
        seen.add(start)
        while todo:
            cell = todo.pop()
            cells.append(cell)
            i, j = cell
            for near in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)):
                if near in filled and near not in seen:
                    seen.add(near)
                    todo.append(near)

        area = 0.0
        perimeter = 0.0
        for i, j in cells:
            width = xs[i + 1] - xs[i]
            height = ys[j + 1] - ys[j]
            area += width * height
            perimeter += height * ((i - 1, j) not in filled) + height * ((i + 1, j) not in filled)
            perimeter += width * ((i, j - 1) not in filled) + width * ((i, j + 1) not in filled)
        names = {name for name, x, y in labels
                 if any(xs[i] <= x <= xs[i + 1] and ys[j] <= y <= ys[j + 1] for i, j in cells)}
        if len(names) != 1:
            box = f"({xs[cells[0][0]] * UNIT_UM:g}, {ys[cells[0][1]] * UNIT_UM:g}) um"
            raise InputError(f"{path}: the p-well at {box} holds {len(names)} points of well_nets, not one")
        name = names.pop()
        if name in found:
            raise InputError(f"{path}: two p-wells are labelled {name}")
        found[name] = (area * UNIT_UM ** 2, perimeter * UNIT_UM)
    return found


# Kit: pw2dn junction at tt, and Magic's own overlap capacitance

def number(text, path, name):
    """A model value: a number or a product of numbers and the corner's multipliers."""
    value = 1.0
    for factor in text.strip("'").split("*"):
        factor = factor.strip()
        try:
            value *= float(factor)
        except ValueError:
            raise InputError(f"{path}: cannot read {name} = {text}") from None
    return value


def junction_parameters(kit):
    corner_path = Path(kit) / CORNER
    multipliers = {}
    for match in re.finditer(r"(" + PREFIX + r"\w+)\s*=\s*([-+0-9.eE]+)", read_text(corner_path, "corner")):
        multipliers[match.group(1)] = match.group(2)
    model_path = Path(kit) / MODEL
    model = read_text(model_path, "junction model")
    parameters = {}
    for name in ("cj", "mj", "pb", "cjsw", "mjsw", "php"):
        match = re.search(r"^\+\s*" + name + r"\s*=\s*('[^']*'|\S+)", model, re.M)
        if not match:
            raise InputError(f"{model_path}: no {name}")
        text = match.group(1)
        for key, value in multipliers.items():
            text = text.replace(key, value)
        parameters[name] = number(text, model_path, name)
    for name, value in parameters.items():
        if value <= 0:
            raise InputError(f"{model_path}: {name} is not positive")
    # the kit's diodes take area in um^2 and perimeter in um, so cj and cjsw are already per um
    parameters["cj"] *= 1e15
    parameters["cjsw"] *= 1e15
    return parameters


def magic_overlap(kit):
    path = Path(kit) / TECH
    values = set(re.findall(r"^\s*defaultoverlap\s+pwell\s+well\s+dnwell\s+dwell\s+([0-9.]+)\s*$",
                            read_text(path, "Magic technology"), re.M))
    if len(values) != 1:
        raise InputError(f"{path}: expected one p-well to deep n-well overlap value, found {len(values)}")
    return float(values.pop()) * 1e-3


def junction_ff(area, perimeter, bias, kit):
    p = kit
    bottom = area * p["cj"] / (1 + bias / p["pb"]) ** p["mj"]
    side = perimeter * p["cjsw"] / (1 + bias / p["php"]) ** p["mjsw"]
    return bottom + side


# Resistor network

def write_netlist(extracted, output, caps, well_net, source_names):
    text = read_text(extracted, "extracted netlist")
    lines = text.splitlines()
    head = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(head) != 1 or len(ends) != 1 or ends[0] < head[0]:
        raise InputError(f"{extracted}: expected one .subckt ... .ends")
    nodes = set()
    for line in lines[head[0]:ends[0]]:
        if line and line[0] not in "*+":
            nodes.update(line.split()[1:])
    for name in [well_net, *caps]:
        if name not in nodes:
            raise InputError(f"{extracted}: no net {name} in the subcircuit")
    if any(line.lower().startswith("cwell_") for line in lines):
        raise InputError(f"{extracted}: already holds well capacitors")
    added = [f"Cwell_{name} {name} {well_net} {value:.4f}f" for name, value in caps.items()]
    header = [f"* Generated by layout/wells.py from {source_names}; do not edit"]
    Path(output).write_text("\n".join([*header, *lines[:ends[0]], *added, *lines[ends[0]:]]) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("layout", help="the cell's .mag")
    parser.add_argument("extracted", help="Magic's extracted netlist of the cell")
    parser.add_argument("--output", required=True)
    parser.add_argument("--bias", type=float, default=1.2, help="reverse bias of the junction, V")
    parser.add_argument("--well-net", default="vdd", help="net of the deep n-well")
    parser.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A"))
    arguments = parser.parse_args()
    if arguments.bias < 0:
        raise InputError("--bias is a reverse bias and must not be negative")

    wells = read_wells(arguments.layout)
    kit = junction_parameters(arguments.kit)
    overlap = magic_overlap(arguments.kit)
    caps = {}
    for name, (area, perimeter) in sorted(wells.items()):
        junction = junction_ff(area, perimeter, arguments.bias, kit)
        held = area * overlap
        if junction <= held:
            raise InputError(f"well {name}: Magic already holds {held:.2f} fF against {junction:.2f} fF")
        caps[name] = junction - held
        print(f"well {name}: {area:.2f} um^2, {perimeter:.2f} um, junction {junction:.2f} fF "
              f"at {arguments.bias:g} V, Magic {held:.2f} fF, added {caps[name]:.2f} fF")
    write_netlist(arguments.extracted, arguments.output, caps, arguments.well_net,
                  f"{arguments.extracted} and {arguments.layout} at {arguments.bias:g} V reverse bias")


if __name__ == "__main__":
    try:
        main()
    except InputError as error:
        sys.exit(f"wells: {error}")
