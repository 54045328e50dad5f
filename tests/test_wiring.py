import pytest

from support import CASES, assert_fails, figures, run

LADDER = CASES / "wiring_ladder.spice"
SWAPPED = ["--gate", "gb", "ga", "--source", "sn", "sp", "--drain", "dn", "dp"]


def ladder_ohms():
    # 10 ohm series, 20 ohm to each of four gates, folded from the far end
    rest = 20.0
    for _ in range(3):
        rest = 1.0 / (1.0 / 20.0 + 1.0 / (10.0 + rest))
    return 10.0 + rest


def test_ladder_by_hand():
    assert ladder_ohms() == pytest.approx(10.0 + 8600.0 / 850.0, rel=1e-12)
    values = figures(run("wiring", LADDER))
    assert values["gate_wiring_a_ohm"] == pytest.approx(ladder_ohms(), rel=1e-6)
    assert values["gate_wiring_b_ohm"] == pytest.approx(2.0, rel=1e-6)


def test_sources_skip_a_dummy_on_the_same_net():
    # a finger with its gate on vss also sits on sp: counting it would read 0.8 ohm
    values = figures(run("wiring", LADDER))
    assert values["source_wiring_a_ohm"] == pytest.approx(1.0, rel=1e-6)
    assert values["source_wiring_b_ohm"] == pytest.approx(3.0 + 1.0, rel=1e-6)
    assert values["fingers_a"] == 4
    assert values["fingers_b"] == 4


def test_coupling_sum():
    # dp-ga 1 + 2.5 + 0.5 fF, dn-gb 4 + 2 fF; dp-gb, dp-dn and ga-vss stay out
    values = figures(run("wiring", LADDER))
    assert values["drain_gate_a_ff"] == pytest.approx(4.0, rel=1e-6)
    assert values["drain_gate_b_ff"] == pytest.approx(6.0, rel=1e-6)


@pytest.mark.parametrize("arguments, first, second", [([], "a", "b"), (SWAPPED, "b", "a")])
def test_worst_in_both_orders(arguments, first, second):
    values = figures(run("wiring", LADDER, *arguments))
    assert values[f"gate_wiring_{first}_ohm"] == pytest.approx(ladder_ohms())
    assert values[f"gate_wiring_{second}_ohm"] == pytest.approx(2.0)
    assert values["gate_wiring_worst_ohm"] == pytest.approx(ladder_ohms())
    assert values[f"source_wiring_{second}_ohm"] == pytest.approx(4.0)
    assert values["source_wiring_worst_ohm"] == pytest.approx(4.0)
    assert values[f"drain_gate_{second}_ff"] == pytest.approx(6.0)
    assert values["drain_gate_worst_ff"] == pytest.approx(6.0)


@pytest.mark.parametrize("name, arguments, fragment", [
    ("absent.spice", [], "cannot read"),
    ("wiring_no_port.spice", [], "no port node 'ga'"),
    ("wiring_open.spice", [], "1 of 4 terminals have no resistor path to ga"),
    ("wiring_garbled.spice", [], "line 29: cannot read"),
    ("wiring_c_only.spice", [], 'no resistor on net ga: extract with parasitics = "rc"'),
    ("wiring_ladder.spice", ["--gate", "vb", "gb"], "no MOS device has its gate on vb"),
])
def test_bad_inputs(name, arguments, fragment):
    assert_fails(run("wiring", CASES / name, *arguments), fragment)


def test_bad_value(tmp_path):
    path = tmp_path / "value.spice"
    path.write_text(LADDER.read_text().replace("Rw13 sp sp__label3xt1 4\n", "Rw13 sp sp__label3xt1 4x\n"))
    assert_fails(run("wiring", path), "value '4x' is not a number")
