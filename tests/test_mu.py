import pytest

from support import CASES, assert_fails, figures, plain_lines, run

DM_LEAST = 0.75 / 0.525  # S11 0.5, S21 2, S12 0.1, S22 0.3 at 2 GHz
CM_LEAST = 0.91 / 0.624  # S11 0.3j, S21 2, S12 0.1j, S22 0.4 at 1.5 GHz


def test_matched_attenuator_is_two():
    attenuator = CASES / "mu_attenuator.txt"
    values = figures(run("mu", attenuator, attenuator))
    for name in ("mu_min", "mu_dm_min", "mu_cm_min"):
        assert values[name] == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("first, second, mode", [("mu_dm.txt", "mu_cm.txt", "dm"), ("mu_cm.txt", "mu_dm.txt", "cm")])
def test_hand_cases_in_both_orders(first, second, mode):
    result = run("mu", CASES / first, CASES / second)
    values = figures(result)
    least = {"mu_dm.txt": DM_LEAST, "mu_cm.txt": CM_LEAST}
    assert values["mu_dm_min"] == pytest.approx(least[first], rel=1e-6)
    assert values["mu_cm_min"] == pytest.approx(least[second], rel=1e-6)
    assert values["mu_min"] == pytest.approx(DM_LEAST, rel=1e-6)
    assert values["mu_min_freq_hz"] == pytest.approx(2.0e9)
    assert any(f" {mode} " in line for line in plain_lines(result))


def test_band_limits():
    values = figures(run("mu", CASES / "mu_dm.txt", CASES / "mu_cm.txt", "--from", 1e6,
                         "--to", 30e9))
    assert values["mu_min"] == pytest.approx(0.19 / 4.921, rel=1e-6)
    assert values["mu_min_freq_hz"] == pytest.approx(5e6)
    values = figures(run("mu", CASES / "mu_dm.txt", CASES / "mu_cm.txt", "--to", 1.8e9))
    assert values["mu_min"] == pytest.approx(CM_LEAST, rel=1e-6)
    assert values["mu_dm_min"] == pytest.approx(2.0, abs=1e-6)


def test_band_without_points():
    assert_fails(run("mu", CASES / "mu_dm.txt", CASES / "mu_cm.txt", "--from", 2.6e9,
                     "--to", 2.9e9), "no point between")


@pytest.mark.parametrize("name, fragment", [
    ("absent.txt", "cannot read"),
    ("mu_garbled.txt", "line 3 has 5 fields"),
    ("mu_no_s12.txt", "no column 's12'"),
])
def test_bad_inputs_either_file(name, fragment):
    assert_fails(run("mu", CASES / name, CASES / "mu_cm.txt"), fragment)
    assert_fails(run("mu", CASES / "mu_dm.txt", CASES / name), fragment)


def test_real_column_fails(tmp_path):
    path = tmp_path / "real.txt"
    path.write_text(" frequency s11 s21 s21 s12 s12 s22 s22\n 1e9 0 0.7 0 0.7 0 0 0\n")
    assert_fails(run("mu", path, CASES / "mu_cm.txt"), "'s11' is real")
