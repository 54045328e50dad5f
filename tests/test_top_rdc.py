import math
import shutil
import subprocess

import pytest

from support import CASES, ROOT

# dc resistance from rfp to vss: the bondwire's loss plus rdc times the primary's loss at 2 GHz
BONDWIRE = 2 * math.pi * 2e9 * 1e-9 / 8
PRIMARY = 2 * math.pi * 2e9 * 19e-9 / 8


def input_voltage(folder, rdc):
    """v(rfp) and v(rfn) with 1 mA into each input, the top netlist included as the benches
    include it and rdc set by a global .param after it."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = (CASES / "top_rdc.sp").read_text()
    for line in (".include ../netlist/tabrix.spice", ".param rdc=0.3"):
        assert line in deck
    deck = deck.replace(".include ../netlist/tabrix.spice",
                        f".include {ROOT / 'netlist' / 'tabrix.spice'}")
    deck = deck.replace(".param rdc=0.3", f".param rdc={rdc}")
    (folder / "top_rdc.sp").write_text(deck)
    shutil.copy(CASES / "top_rdc_leaves.spice", folder)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "top_rdc.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    values = {}
    for line in done.stdout.splitlines():
        if line.startswith("v(rf") and " = " in line:
            name, number = line.split(" = ")
            values[name] = float(number)
    assert sorted(values) == ["v(rfn)", "v(rfp)"], done.stdout
    return values


@pytest.mark.parametrize("rdc", [0.3, 1.0])
def test_bench_value_of_rdc_reaches_both_primaries(tmp_path, rdc):
    values = input_voltage(tmp_path, rdc)
    expected = 1e-3 * (BONDWIRE + rdc * PRIMARY)
    assert values["v(rfp)"] == pytest.approx(expected, rel=1e-4)
    assert values["v(rfn)"] == pytest.approx(expected, rel=1e-4)


def test_rdc_0p3_against_1p0(tmp_path):
    for name in ("low", "one"):
        (tmp_path / name).mkdir()
    low = input_voltage(tmp_path / "low", 0.3)
    one = input_voltage(tmp_path / "one", 1.0)
    ratio = (BONDWIRE + 0.3 * PRIMARY) / (BONDWIRE + PRIMARY)
    assert low["v(rfp)"] / one["v(rfp)"] == pytest.approx(ratio, rel=1e-4)
