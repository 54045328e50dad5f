import pytest

from support import CASES, assert_fails, figures, run

LADDER = CASES / "wiring_ladder.spice"
SWAPPED = ["--gate", "gb", "ga", "--source", "sn", "sp", "--drain", "dn", "dp"]
SWAPPED_ALL = SWAPPED + ["--load", "xn", "xp"]


def ladder_ohms():
    # 10 ohm series, 20 ohm to each of four gates, folded from the far end
    rest = 20.0
    for _ in range(3):
        rest = 1.0 / (1.0 / 20.0 + 1.0 / (10.0 + rest))
    return 10.0 + rest


def spread(first, second):
    return abs(first - second) / ((first + second) / 2) * 100


def tables(result):
    """The budget and symmetry tables as {first cell: other cells}."""
    assert result.returncode == 0, result.stderr
    found = []
    for line in result.stdout.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if not line.startswith("|"):
            continue
        if cells[0] in ("Figure", "Mirror pair"):
            found.append({})
        elif not cells[0].startswith("---"):
            assert cells[0] not in found[-1], f"{cells[0]} printed twice"
            found[-1][cells[0]] = cells[1:]
    assert len(found) == 2, result.stdout
    return found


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


def test_drain_wiring_by_hand():
    # 0.5 ohm, then 2 ohm (6 ohm on dn) to each of four drains, 0.9 ohm if the dummy on dp counted
    values = figures(run("wiring", LADDER))
    assert values["drain_wiring_a_ohm"] == pytest.approx(0.5 + 2.0 / 4, rel=1e-6)
    assert values["drain_wiring_b_ohm"] == pytest.approx(0.5 + 6.0 / 4, rel=1e-6)


def test_capacitance_sums():
    # sp-sn and dp-dn count on both nets, dp's capacitor to itself on neither
    values = figures(run("wiring", LADDER))
    expected = {"gate": (13.0, 13.0), "source": (6.0, 5.2), "drain": (14.0, 9.0), "load": (10.5, 10.6)}
    for role, (first, second) in expected.items():
        assert values[f"{role}_capacitance_a_ff"] == pytest.approx(first, rel=1e-6)
        assert values[f"{role}_capacitance_b_ff"] == pytest.approx(second, rel=1e-6)


@pytest.mark.parametrize("arguments", [[], SWAPPED_ALL])
def test_mismatch_in_both_orders(arguments):
    values = figures(run("wiring", LADDER, *arguments))
    expected = {"gate_wiring": spread(ladder_ohms(), 2.0), "source_wiring": 120.0,
                "drain_wiring": 100.0 * 2 / 3, "gate_capacitance": 0.0,
                "source_capacitance": 0.8 / 5.6 * 100, "drain_capacitance": 5.0 / 11.5 * 100,
                "load_capacitance": 0.1 / 10.55 * 100}
    for name, percent in expected.items():
        assert values[f"{name}_mismatch_pct"] == pytest.approx(percent, rel=1e-6, abs=1e-9)


def pair(first, second, swapped):
    return f"{second} and {first}" if swapped else f"{first} and {second}"


@pytest.mark.parametrize("swapped", [False, True])
def test_table_names_the_larger_net(swapped):
    _, rows = tables(run("wiring", LADDER, "--markdown", *(SWAPPED_ALL if swapped else [])))
    assert rows[f"Gate wiring, {pair('ga', 'gb', swapped)}"][3:] == ["ga", "5 %", "no"]
    assert rows[f"Source wiring, {pair('sp', 'sn', swapped)}"][3:] == ["sn", "5 %", "no"]
    assert rows[f"Drain wiring, {pair('dp', 'dn', swapped)}"][2:] == ["66.67 %", "dn", "5 %", "no"]
    assert rows[f"Wiring capacitance, {pair('xp', 'xn', swapped)}"][2:] == ["0.95 %", "xn", "2 %", "yes"]
    assert rows[f"Wiring capacitance, {pair('ga', 'gb', swapped)}"][2:] == ["0.00 %", "equal", "2 %", "yes"]


@pytest.mark.parametrize("swapped", [False, True])
def test_budget_met_only_by_both_sides(tmp_path, swapped):
    # dp-gb down from 7 to 0.5 fF takes dp from 14 to 7.5 fF, under its 10 fF, while dn stays at 9 fF
    lighter = tmp_path / "lighter.spice"
    lighter.write_text(LADDER.read_text().replace("gb__label4xt2 7e-15", "gb__label4xt2 0.5e-15"))
    title = "Wiring capacitance of dn (dp)" if swapped else "Wiring capacitance of dp (dn)"
    for path, dp_ff, met in ((LADDER, "14.00 fF", "no"), (lighter, "7.50 fF", "yes")):
        budgets, _ = tables(run("wiring", path, "--markdown", *(SWAPPED if swapped else [])))
        cells = ["9.00 fF", dp_ff] if swapped else [dp_ff, "9.00 fF"]
        assert budgets[title] == cells + ["10 fF a side", met]


def test_missed_budgets_do_not_fail():
    rows, _ = tables(run("wiring", LADDER, "--markdown"))
    assert rows["Gate wiring, ga (gb) to every finger gate"] == ["20.12 ohm", "2.00 ohm", "2 ohm a side", "no"]
    assert rows["Drain to own gate coupling, dp-ga (dn-gb)"] == ["4.00 fF", "6.00 fF", "2 fF a side", "no"]


def test_open_drain(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(LADDER.read_text().replace("Rw33 dn__label5xt4 dn__label5xn1 6\n", ""))
    assert_fails(run("wiring", path), "1 of 4 terminals have no resistor path to dn")


@pytest.mark.parametrize("name, arguments, fragment", [
    ("absent.spice", [], "cannot read"),
    ("wiring_no_port.spice", [], "no port node 'ga'"),
    ("wiring_open.spice", [], "1 of 4 terminals have no resistor path to ga"),
    ("wiring_garbled.spice", [], "line 29: cannot read"),
    ("wiring_c_only.spice", [], 'no resistor on net ga: extract with parasitics = "rc"'),
    ("wiring_ladder.spice", ["--gate", "vb", "gb"], "no MOS device has its gate on vb"),
    ("wiring_ladder.spice", ["--drain", "dp", "dq"], "no MOS device with its gate on gb has a terminal on dq"),
    ("wiring_ladder.spice", ["--load", "xp", "xq", "--markdown"], "no net 'xq' in the netlist"),
])
def test_bad_inputs(name, arguments, fragment):
    assert_fails(run("wiring", CASES / name, *arguments), fragment)


def test_bad_value(tmp_path):
    path = tmp_path / "value.spice"
    path.write_text(LADDER.read_text().replace("Rw13 sp sp__label3xt1 4\n", "Rw13 sp sp__label3xt1 4x\n"))
    assert_fails(run("wiring", path), "value '4x' is not a number")
