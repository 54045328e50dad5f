import math
import shutil
import subprocess

import numpy as np
import pytest

from support import CASES, assert_fails, figures, run, write_wrdata

BOLTZMANN = 1.380649e-23
FREQUENCY = [0.5e9, 1.0e9, 1.2e9, 1.5e9, 2.0e9, 2.5e9, 3.0e9]
FACTOR = [100.0, 1.5, 1.5, 2.0, 4.0, 3.0, 100.0]


def noise_file(path, rsource=50.0, tref=290.0):
    hp2 = np.array([0.3, 0.3, 0.25, 0.3, 0.3, 0.35, 0.3])
    hn2 = np.array([0.1, 0.1, 0.15, 0.1, 0.1, 0.05, 0.1])
    ndut = 4 * BOLTZMANN * tref * rsource * (hp2 + hn2) * (np.array(FACTOR) - 1)
    return write_wrdata(path, "frequency", FREQUENCY, [("ndut", ndut), ("hp2", hp2),
                                                       ("hn2", hn2)])


def test_known_noise_factor(tmp_path):
    values = figures(run("nf", noise_file(tmp_path / "nf.txt")))
    assert values["nf_max_db"] == pytest.approx(10 * math.log10(4.0), abs=1e-6)
    assert values["nf_max_freq_hz"] == pytest.approx(2.0e9)
    assert values["nf_min_db"] == pytest.approx(10 * math.log10(1.5), abs=1e-6)


def test_source_resistance_and_band(tmp_path):
    path = noise_file(tmp_path / "nf.txt", rsource=100.0, tref=300.0)
    values = figures(run("nf", path, "--rsource", 100, "--tref", 300))
    assert values["nf_max_db"] == pytest.approx(10 * math.log10(4.0), abs=1e-6)
    values = figures(run("nf", path, "--from", 2.2e9, "--to", 3.5e9))
    assert values["nf_max_db"] == pytest.approx(
        10 * math.log10(1 + 99 * 2 * 300 / 290), abs=1e-6)
    assert values["nf_max_freq_hz"] == pytest.approx(3.0e9)
    assert values["nf_min_db"] == pytest.approx(10 * math.log10(1 + 2 * 2 * 300 / 290), abs=1e-6)


def test_band_without_points(tmp_path):
    assert_fails(run("nf", noise_file(tmp_path / "nf.txt"), "--from", 1.6e9, "--to", 1.9e9),
                 "no point between")


@pytest.mark.parametrize("celsius", [27.0, 85.0, -40.0])
def test_resistor_through_ngspice(tmp_path, celsius):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = (CASES / "nf_resistor.cir").read_text()
    assert ".temp 27\n" in deck
    (tmp_path / "nf_resistor.cir").write_text(deck.replace(".temp 27\n", f".temp {celsius}\n"))
    simulation = subprocess.run(["ngspice", "-n", "-b", "nf_resistor.cir"], cwd=tmp_path,
                                capture_output=True, text=True, timeout=60)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    values = figures(run("nf", tmp_path / "nf_resistor.txt"))
    expected = 10 * math.log10(1 + (celsius + 273.15) / 290)
    assert values["nf_max_db"] == pytest.approx(expected, abs=0.02)
    assert values["nf_min_db"] == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("name, fragment", [
    ("absent.txt", "cannot read"),
    ("nf_garbled.txt", "line 3 has 2 fields"),
    ("nf_no_hn2.txt", "no column 'hn2'"),
])
def test_bad_inputs(name, fragment):
    assert_fails(run("nf", CASES / name), fragment)


def test_zero_gain_fails(tmp_path):
    path = write_wrdata(tmp_path / "nf.txt", "frequency", [1e9, 2e9],
                        [("ndut", [1e-18, 1e-18]), ("hp2", [0.25, 0.0]), ("hn2", [0.0, 0.0])])
    assert_fails(run("nf", path), "not positive")
