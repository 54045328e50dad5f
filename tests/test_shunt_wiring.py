import pytest

from support import CASES, assert_fails, figures, run

HALVES = CASES / "shunt_wiring.spice"
SWAPPED = ["--load", "xn", "xp", "--plate", "shn", "shp", "--drain", "swn", "swp"]


def test_pieces_by_hand():
    values = figures(run("shunt_wiring", HALVES))
    assert values["plate_a_ohm"] == pytest.approx(5.0)
    assert values["drain_a_ohm"] == pytest.approx(5.0)
    assert values["drain_b_ohm"] == pytest.approx(8.0)
    assert values["middle_a_ohm"] == pytest.approx(6.0)
    assert values["series_a_ohm"] == pytest.approx(16.0)
    assert values["series_b_ohm"] == pytest.approx(19.0)
    assert values["plate_capacitance_a_ff"] == pytest.approx(50.0)
    assert values["drain_capacitance_b_ff"] == pytest.approx(6.0)
    assert values["load_coupling_a_ff"] == pytest.approx(40.0)
    assert values["drain_mismatch_pct"] == pytest.approx(3 / 6.5 * 100)
    assert values["plate_mismatch_pct"] == 0.0


def test_sides_swapped():
    values = figures(run("shunt_wiring", HALVES, *SWAPPED))
    assert values["drain_a_ohm"] == pytest.approx(8.0)
    assert values["drain_b_ohm"] == pytest.approx(5.0)
    assert values["drain_capacitance_mismatch_pct"] == pytest.approx(3 / 4.5 * 100)


@pytest.mark.parametrize("arguments", [[], SWAPPED])
def test_table_fails_the_unequal_rows_in_both_orders(arguments):
    result = run("shunt_wiring", HALVES, "--markdown", *arguments)
    assert result.returncode == 0, result.stderr
    met = {line.split("|")[1].strip(): line.split("|")[-2].strip()
           for line in result.stdout.splitlines() if line.startswith("| ") and "---" not in line}
    assert met["Bottom plate to the poly half"] == "yes"
    assert met["Poly half to the switch"] == "no"
    assert met["Wiring capacitance of the switch's drain net"] == "no"


def test_missing_switch_fails(tmp_path):
    path = tmp_path / "one_switch.spice"
    path.write_text("".join(line for line in HALVES.read_text().splitlines(True) if not line.startswith("X6 ")))
    assert_fails(run("shunt_wiring", path), "0 switches between swn and swm")


def test_garbled_and_capacitance_only_fail(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(HALVES.read_text().replace("R5 swm__t1 swm 6", "R5 swm__t1 swm six"))
    assert_fails(run("shunt_wiring", garbled), "is not a number")
    bare = tmp_path / "bare.spice"
    bare.write_text("".join(line for line in HALVES.read_text().splitlines(True) if not line.startswith("R")))
    assert_fails(run("shunt_wiring", bare), "no resistor on net shp")
    assert_fails(run("shunt_wiring", tmp_path / "missing.spice"), "cannot read")
