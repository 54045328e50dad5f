import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "measure"))


def run(script, *arguments):
    return subprocess.run(
        [sys.executable, f"measure/{script}.py", *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, number = line.split(" = ")
            assert name not in values, f"{name} printed twice"
            values[name] = float(number)
    return values


def plain_lines(result):
    return [line for line in result.stdout.splitlines() if " = " not in line]


def assert_fails(result, fragment):
    assert result.returncode != 0, result.stdout
    message = result.stderr.strip()
    assert message.count("\n") == 0, f"message is not one line: {message!r}"
    assert fragment.lower() in message.lower(), message


def write_wrdata(path, scale_name, scale, columns):
    """columns: list of (name, array); a complex array becomes a real/imaginary pair."""
    names = [scale_name]
    blocks = [np.asarray(scale, dtype=float)]
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            blocks += [values.real, values.imag]
        else:
            names.append(name)
            blocks.append(values.astype(float))
    header = " " + " ".join(f"{name:<22}" for name in names)
    np.savetxt(path, np.column_stack(blocks), fmt="% .15e", delimiter=" ", header=header,
               comments="")
    return path


def db20(ratio):
    return 20.0 * math.log10(ratio)


def run_bench_on(standin, bench, folder, spiceinit=""):
    """Runs benches/BENCH.sp with the stand-in file in place of the top netlist."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert ".include ../netlist/tabrix.spice" in deck
    (folder / f"{bench}.sp").write_text(deck.replace(".include ../netlist/tabrix.spice",
                                                     f".include {standin}"))
    if spiceinit:
        (folder / ".spiceinit").write_text(spiceinit)
    done = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return done


def top_input_voltages(folder, top, parameters):
    """v(rfp) and v(rfn) with 1 mA into each input: tests/cases/top_rdc.sp on the top level `top`,
    with its `.param rdc=0.3` line replaced by `parameters`, as a bench sets them after the include."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = (CASES / "top_rdc.sp").read_text()
    for line in (".include ../netlist/tabrix.spice", ".param rdc=0.3"):
        assert line in deck
    deck = deck.replace(".include ../netlist/tabrix.spice", f".include {top}")
    deck = deck.replace(".param rdc=0.3", parameters)
    (folder / "top.sp").write_text(deck)
    shutil.copy(CASES / "top_rdc_leaves.spice", folder)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "top.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    values = dict(re.findall(r"(?m)^(v\(rf[pn]\)) = (\S+)$", done.stdout))
    assert sorted(values) == ["v(rfn)", "v(rfp)"], done.stdout
    return {name: float(value) for name, value in values.items()}


def corners_library(folder):
    """tabrix_corners.lib in the folder, as `make ip` writes it: the headers of an op run at every
    corner of signoff/tabrix.toml, from the schematics."""
    assert shutil.which("signoff"), "signoff is not on PATH"
    runs = folder / "corners_run"
    done = subprocess.run(["signoff", "sim", "signoff/tabrix.toml", "op", "--corner",
                           "tt,ss_hot,ss_hot_rh,ss_cold,ff_cold", "--schematic", "--out", str(runs)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    library = folder / "tabrix_corners.lib"
    subprocess.run([sys.executable, "ip/corners.py", "signoff/tabrix.limits.toml", str(runs / "spec" / "op"),
                    "--output", str(library)], cwd=ROOT, check=True, timeout=60)
    return library
