import argparse
import csv
import glob
import json
import math
import re
import sys
import tomllib
from pathlib import Path

MARKER = "results"
TYPICAL = "tt"
RUNS = [("signoff/tabrix.toml", "build/signoff/tabrix/spec/values.csv"),
        ("signoff/core.toml", "build/signoff/core/spec/values.csv"),
        ("signoff/buffer.toml", "build/signoff/buffer/spec/values.csv"),
        ("signoff/esd_pad.toml", "build/signoff/esd_pad/spec/values.csv")]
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
    paths = [str(values_path) for _, values_path in runs]
    files = " and ".join(paths) if len(paths) < 3 else ", ".join(paths[:-1]) + " and " + paths[-1]
    return lines + ["", f"Figures from {files}."]


def markdown(header, rows):
    return ["| " + " | ".join(header) + " |", "|---" * len(header) + "|",
            *("| " + " | ".join(cells) + " |" for cells in rows)]


def rewrite(path, lines, marker=MARKER, text=None):
    begin = f"<!-- {marker}: generated by doc/tables.py -->"
    end = f"<!-- end {marker} -->"
    try:
        text = Path(path).read_text() if text is None else text
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise InputError(f"{path} needs one {begin} line and, after it, one {end} line")
    head, rest = text.split(begin, 1)
    tail = rest.split(end, 1)[1]
    return head + "\n".join([begin, *lines, end]) + tail


# figure tables: cells such as {dc_rc.tt.ibias_v:.3f}, {wide.tt.bw3_high_hz/1e9:.2f}, or
# {noise_rc.*.nf_max_db - noise.*.nf_max_db}, corner by corner; * is every corner, a range the result
REFERENCE = re.compile(r"\{([^{}:]+)(?::([^{}]*))?\}")
TERM = re.compile(r"^(\w+)\.(\w+|\*)\.(\w+(?:,\w+)*)(?:/([-+.\deE]+))?$")
# "name = number", or as ngspice's meas prints it, "name = number at= where"
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)(?:\s+\w+=.*)?\s*$")


def printed(pattern, corner):
    """{name: value} of every 'name = number' line in the files that a run's pattern names at a corner."""
    paths = sorted(map(Path, glob.glob(pattern.format(corner=corner))))
    if not paths:
        raise InputError(f"no file matches {pattern.format(corner=corner)}")
    found = {}
    for path in paths:
        if path.suffix == ".json":
            found.update(report_figures(path))
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = PRINTED.match(line)
            if not match:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if name in found and found[name] != value and not (math.isnan(value) and math.isnan(found[name])):
                raise InputError(f"{path}: {name} is printed as {found[name]:g} and as {text}")
            found[name] = value
    return found


def report_figures(path):
    """{name: value} of the figures in a signoff report.json, each dot in a name an underscore."""
    try:
        figures = json.loads(path.read_text())["figures"]
        return {name.replace(".", "_"): float(entry["value"] if isinstance(entry, dict) else entry)
                for name, entry in figures.items()}
    except (ValueError, KeyError, TypeError) as error:
        raise InputError(f"{path}: cannot read its figures ({error})") from None


def term_values(text, runs, corners, cache):
    """[(corner, value)] of one term."""
    match = TERM.match(text.strip())
    if not match:
        raise InputError(f"cannot read the figure {text.strip()!r}")
    run, corner, names, divisor = match.groups()
    if run not in runs:
        raise InputError(f"{text.strip()} names no run of the figures file")
    if corner == "*" and not corners:
        raise InputError(f"{text.strip()}: the figures file names no corners for *")
    values = []
    for where in corners if corner == "*" else [corner]:
        if (run, where) not in cache:
            cache[run, where] = printed(runs[run], where)
        for name in names.split(","):
            value = cache[run, where].get(name)
            if value is None:
                raise InputError(f"{runs[run].format(corner=where)} prints no {name}")
            if not math.isfinite(value):
                raise InputError(f"{runs[run].format(corner=where)}: {name} is no number")
            values.append((where, value / float(divisor or 1)))
    return values


def figure(match, runs, corners, cache):
    body, form = match.groups()
    terms = [term_values(text, runs, corners, cache) for text in body.split(" - ")]
    if len(terms) > 2:
        raise InputError(f"{match[0]}: a figure is one term or the difference of two")
    values = [value for _, value in terms[0]]
    if len(terms) == 2:
        if [where for where, _ in terms[0]] != [where for where, _ in terms[1]]:
            raise InputError(f"{match[0]}: the two terms are not read at the same corners")
        values = [first - second for first, second in zip(values, (value for _, value in terms[1]))]
    texts = [format(value, form or ".2f") for value in (min(values), max(values))]
    return texts[0] if texts[0] == texts[1] else f"{texts[0]} to {texts[1]}"


def figure_tables(path):
    """{document: [(marker, lines)]} from a figures file, every reference read from its run."""
    settings = read_toml(path)
    runs = settings.get("runs", {})
    corners, _ = configuration(settings["corners"]) if "corners" in settings else ([], [])
    cache, documents = {}, {}
    for table in settings.get("table", []):
        lines = markdown(table["header"], [
            [REFERENCE.sub(lambda match: figure(match, runs, corners, cache), text) for text in row]
            for row in table["rows"]])
        if any(len(row) != len(table["header"]) for row in table["rows"]):
            raise InputError(f"table {table['marker']}: a row has not {len(table['header'])} cells")
        if table.get("note"):
            lines += ["", table["note"]]
        documents.setdefault(table["document"], []).append((table["marker"], lines))
    if not documents:
        raise InputError(f"{path} holds no table")
    return documents


def main():
    parser = argparse.ArgumentParser(description="Writes the results tables of the documents "
                                                 "from the figures of signoff runs.")
    parser.add_argument("documents", nargs="*", default=DOCUMENTS)
    parser.add_argument("--run", nargs=2, action="append", metavar=("CONFIG", "VALUES_CSV"),
                        help="a configuration and the values.csv of its run (default: "
                             + ", ".join(" and ".join(run) for run in RUNS) + ")")
    parser.add_argument("--benches", nargs="+", help="only the rows of these benches")
    parser.add_argument("--marker", default=MARKER, help=f"name in the marker lines (default: {MARKER})")
    parser.add_argument("--figures", help="a figures file (doc/figures.toml): write its tables, "
                                          "each from the runs it names, in place of the results tables")
    arguments = parser.parse_args()

    # every document is checked before any is written
    if arguments.figures:
        texts = {}
        for path, found in figure_tables(arguments.figures).items():
            text = texts.get(path)
            for marker, lines in found:
                texts[path] = text = rewrite(path, lines, marker, text)
    else:
        lines = tables(arguments.run or RUNS, arguments.benches)
        texts = {path: rewrite(path, lines, arguments.marker) for path in arguments.documents}
    for path, text in texts.items():
        Path(path).write_text(text)
        print(f"wrote the results tables of {path}")


if __name__ == "__main__":
    try:
        main()
    except InputError as error:
        sys.exit(f"tables: {error}")
