import math

import pytest

from support import ROOT, top_input_voltages

# dc resistance from rfp to vss: the bondwire's loss plus rdc times the primary's loss at 2 GHz
BONDWIRE = 2 * math.pi * 2e9 * 1e-9 / 8
PRIMARY = 2 * math.pi * 2e9 * 19e-9 / 8


def input_voltage(folder, rdc):
    """The input's dc levels with the top netlist included as the benches include it."""
    return top_input_voltages(folder, ROOT / "netlist" / "tabrix.spice", f".param rdc={rdc}")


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
