import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

MARKER = "results"
TYPICAL = "tt"
RUNS = [("signoff/tabrix.toml", "build/signoff/tabrix/spec/values.csv"),
        ("signoff/core.toml", "build/signoff/core/spec/values.csv")]
DOCUMENTS = ["README.md", "doc/datasheet.md"]


class InputError(Exception):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None


def configuration(path):
    """Corners and [[spec]] rows of a configuration and the files it includes, in file order."""
    settings = read_toml(path)
    included = settings.get("include", [])
    corners, rows = [], []
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = configuration(name)
        corners += more_corners
        rows += more_rows
    corners += [corner["name"] for corner in settings.get("corner", [])]
    rows += settings.get("spec", [])
    return corners, rows


def read_values(path):
    """{row: {corner: [value, ...]}} and {row: {corner: samples}} from a values.csv."""
    try:
        text = open(path, newline="").read()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise InputError(f"{path}: the header is not row,where,value,unit,netlist")
    values, samples = {}, {}
    for line_number, fields in enumerate(lines[1:], 2):
        if len(fields) != 5:
            raise InputError(f"{path}: line {line_number} has {len(fields)} fields, not 5")
        row, where, value = fields[:3]
        corner = re.match(r"[^\s,]*", where)[0]
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not corner or not math.isfinite(number):
            raise InputError(f"{path}: line {line_number}: cannot read {where!r} = {value!r}")
        values.setdefault(row, {}).setdefault(corner, []).append(number)
        drawn = samples.setdefault(row, {}).setdefault(corner, set())
        if sample := re.search(r"\bsample (\d+)", where):
            drawn.add(sample[1])
        elif summary := re.search(r"\bof (\d+) samples", where):
            drawn.update(f"{where} {index}" for index in range(int(summary[1])))
    return values, samples


def margin(row, value):
    bars = [sign * (value - row[key]) for sign, key in ((1, "min"), (-1, "max")) if key in row]
    return min(bars, default=0.0)


def worst(row, numbers):
    if "min" not in row and "max" not in row and len(set(numbers)) > 1:
        raise InputError(f"row {row['name']} has no limit to pick the worst of {len(numbers)} values by")
    return min(numbers, key=lambda number: margin(row, number))


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        if low == -high:
            return f"within +-{high}{unit}"
        return f"{low} to {high}{unit}"
    return f">= {low}{unit}" if low is not None else f"<= {high}{unit}"


def title(row):
    words = row.get("about") or row["name"]
    if row.get("stretch") and "stretch" not in words:
        words += " (stretch)"
    return words.replace("|", r"\|")


def number(value):
    return f"{value:.2f}" if abs(value) < 100 else f"{value:.0f}"


def cell(row, values, samples, corner):
    found = values.get(corner)
    if not found:
        raise InputError(f"row {row['name']} has no value at {corner}")
    text = number(worst(row, found))
    drawn = len(samples.get(corner, ()))
    if row.get("samples") and drawn != row["samples"]:
        text += f" ({drawn} of {row['samples']} samples)"
    return text


def tables(runs, benches=None):
    every, typical = [], []
    for config, values_path in runs:
        corners, rows = configuration(config)
        if benches:
            rows = [row for row in rows if row["figure"].split(".")[0] in benches]
            if not rows:
                raise InputError(f"{config} has no row on the benches {', '.join(benches)}")
        if TYPICAL not in corners:
            raise InputError(f"{config} has no corner {TYPICAL}")
        values, samples = read_values(values_path)
        for row in rows:
            if row["name"] not in values:
                raise InputError(f"{values_path} holds no value of row {row['name']}")
            held = row.get("corners", [TYPICAL] if row.get("samples") else corners)
            row_values, row_samples = values[row["name"]], samples.get(row["name"], {})
            if set(held) == set(corners):
                cells = [cell(row, row_values, row_samples, corner) for corner in corners]
                every.append((corners, [title(row), limit(row), *cells]))
            elif held == [TYPICAL]:
                typical.append([title(row), limit(row), cell(row, row_values, row_samples, TYPICAL)])
            else:
                raise InputError(f"row {row['name']} is held at {', '.join(held)}: "
                                 f"the tables hold rows at every corner or at {TYPICAL} alone")
    if len({tuple(corners) for corners, _ in every}) > 1:
        raise InputError("the configurations do not share their corners")
    lines = []
    if every:
        corners = every[0][0]
        lines += markdown(["Row", "Limit", *corners], [cells for _, cells in every])
    if typical:
        lines += ["", f"Rows held at {TYPICAL} alone:", ""] if lines else []
        lines += markdown(["Row", "Limit", TYPICAL], typical)
    files = " and ".join(str(values_path) for _, values_path in runs)
    return lines + ["", f"Figures from {files}."]


def markdown(header, rows):
    return ["| " + " | ".join(header) + " |", "|---" * len(header) + "|",
            *("| " + " | ".join(cells) + " |" for cells in rows)]


def rewrite(path, lines, marker=MARKER):
    begin = f"<!-- {marker}: generated by doc/tables.py -->"
    end = f"<!-- end {marker} -->"
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise InputError(f"{path} needs one {begin} line and, after it, one {end} line")
    head, rest = text.split(begin, 1)
    tail = rest.split(end, 1)[1]
    return head + "\n".join([begin, *lines, end]) + tail


def main():
    parser = argparse.ArgumentParser(description="Writes the results tables of the documents "
                                                 "from the figures of signoff runs.")
    parser.add_argument("documents", nargs="*", default=DOCUMENTS)
    parser.add_argument("--run", nargs=2, action="append", metavar=("CONFIG", "VALUES_CSV"),
                        help="a configuration and the values.csv of its run (default: "
                             + ", ".join(" and ".join(run) for run in RUNS) + ")")
    parser.add_argument("--benches", nargs="+", help="only the rows of these benches")
    parser.add_argument("--marker", default=MARKER, help=f"name in the marker lines (default: {MARKER})")
    arguments = parser.parse_args()
    lines = tables(arguments.run or RUNS, arguments.benches)

    # every document is checked before any is written
    texts = {path: rewrite(path, lines, arguments.marker) for path in arguments.documents}
    for path, text in texts.items():
        Path(path).write_text(text)
        print(f"wrote the results tables of {path}")


if __name__ == "__main__":
    try:
        main()
    except InputError as error:
        sys.exit(f"tables: {error}")
