import importlib.util
import shutil

import numpy as np
import pytest

from support import CASES, ROOT

import touchstone
from wrdata import InputError

spec = importlib.util.spec_from_file_location("touchstone_run", ROOT / "ip/touchstone/run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

# the stand-in IP: 20 ohm in series with each side, 1000 ohm across the outputs, at 290 K
SERIES, SHUNT, LOAD = 20.0, 1000.0, 150e-15


def stand_in_s(frequency):
    """Single-ended S of the stand-in with the testbench's 150 fF per output, from its Y matrix."""
    g_series, g_shunt = 1 / SERIES, 1 / SHUNT
    s = []
    for point in frequency:
        load = 2j * np.pi * point * LOAD
        y = np.array([[g_series, 0, -g_series, 0],
                      [0, g_series, 0, -g_series],
                      [-g_series, 0, g_series + g_shunt + load, -g_shunt],
                      [0, -g_series, -g_shunt, g_series + g_shunt + load]])
        identity = np.eye(4)
        s.append((identity - 50 * y) @ np.linalg.inv(identity + 50 * y))
    return np.array(s)


@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    output = tmp_path_factory.mktemp("touchstone")
    row = run.run_one(CASES / "touchstone_ip", output, "tt", "high")
    return output, row


def test_stand_in_s_parameters(stand_in):
    output, row = stand_in
    four_port = touchstone.read(output / "tabrix_tt_high.s4p")
    assert np.allclose(four_port.z0, 50.0) and not four_port.noisy
    assert four_port.port_names == ["rfp", "rfn", "outp", "outn"]
    frequency = four_port.f
    assert frequency[0] == pytest.approx(0.1e9) and frequency[-1] == pytest.approx(6e9)
    assert np.allclose(four_port.s, stand_in_s(frequency), atol=1e-6)

    two_port = touchstone.read(output / "tabrix_tt_high.s2p")
    assert np.allclose(two_port.z0, 100.0)
    dd = two_port.s
    expected = touchstone.differential(touchstone.network(frequency, stand_in_s(frequency), 50.0))
    assert np.allclose(dd, expected.s, atol=1e-6)
    assert row["read_back"] <= 1.0
    # at 100 MHz the outputs' capacitance hardly counts: S21dd of 40 ohm in series, 1000 across
    parallel = 1 / (1 / SHUNT + 1 / 100)
    assert dd[0, 1, 0].real == pytest.approx(2 * parallel / (2 * SERIES + parallel + 100), rel=1e-3)


def test_stand_in_noise_parameters(stand_in):
    output, row = stand_in
    two_port = touchstone.read(output / "tabrix_tt_high.s2p")
    noise_frequency, nfmin_db, gamma_opt, rn = touchstone.noise_parameters(two_port)
    assert noise_frequency[0] == pytest.approx(1e9) and noise_frequency[-1] == pytest.approx(2.5e9)

    # differential: 40 ohm in series, 1000 ohm across
    series = 2 * SERIES
    r_opt = np.sqrt(series * (series + SHUNT))
    f_min = 1 + 2 * series / SHUNT + 2 * r_opt / SHUNT
    assert np.allclose(nfmin_db, 10 * np.log10(f_min), atol=1e-5)
    assert np.allclose(rn, series * (series + SHUNT) / SHUNT, rtol=1e-5)
    assert np.allclose(gamma_opt, (r_opt - 100) / (r_opt + 100), atol=1e-5)

    f_100 = 1 + (series + (100 + series) ** 2 / SHUNT) / 100
    assert row["nf100_bench_db"] == pytest.approx(10 * np.log10(f_100), abs=1e-4)
    assert row["nf100_fit_db"] == pytest.approx(10 * np.log10(f_100), abs=1e-4)
    assert row["agreement_db"] < 1e-4
    assert row["ac_agreement_db"] < 1e-4
    # into 150 fF alone at 2 GHz the divider is 1000 / 1040 less a little for the capacitance
    assert row["gain_open_db"] == pytest.approx(20 * np.log10(1000 / 1040), abs=0.01)


def test_deck_lines_must_be_there():
    with pytest.raises(InputError, match="exactly once"):
        run.network_deck("* deck\n.param low_gain=0\n", "tt", "low")
    deck = run.network_deck(f'* deck\n{run.LIB_LINE}\n.param low_gain=0\n', "ss_hot", "low")
    assert '.lib "tabrix_corners.lib" ss_hot\n' in deck and ".param low_gain=1\n" in deck


def test_files_that_fail_a_check_are_removed(tmp_path, monkeypatch):
    def disagree(*_):
        raise InputError("ac bench disagrees")

    monkeypatch.setattr(run, "against_ac_bench", disagree)
    with pytest.raises(InputError, match="ac bench disagrees"):
        run.run_one(CASES / "touchstone_ip", tmp_path, "tt", "high")
    assert not list(tmp_path.glob("tabrix_*"))


def test_garbled_and_missing_runs_fail(tmp_path):
    shutil.copy(CASES / "touchstone_port_garbled.txt", tmp_path / "port_vsp.txt")
    with pytest.raises(InputError, match="cannot parse"):
        run.read_ports(tmp_path)
    with pytest.raises(InputError, match="cannot read"):
        run.read_sources(tmp_path)
