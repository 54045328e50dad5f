import math
import shutil
import subprocess

import pytest

from support import CASES

import wrdata


def simulate(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "lumped.cir"
    text = (CASES / "lumped.cir").read_text().replace("../../models/", str(CASES.parent.parent / "models") + "/")
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return tmp_path


def test_secondary_current_induces_positive_jwm_at_primary(tmp_path):
    frequency, columns = wrdata.read(simulate(tmp_path) / "secondary.txt", "frequency", ["v(p1)"])
    induced = columns["v(p1)"][0]
    mutual = 0.65 * math.sqrt(19e-9 * 15.2e-9)
    expected = 2 * math.pi * frequency[0] * mutual * 1e-3
    assert induced.imag > 0
    assert abs(induced.imag / expected - 1) < 0.01
    assert abs(induced.real) < 0.05 * induced.imag


def test_bondwire_is_one_nanohenry_with_q_of_8_at_2_ghz(tmp_path):
    frequency, columns = wrdata.read(simulate(tmp_path) / "bondwire.txt", "frequency", ["v(a)"])
    impedance = columns["v(a)"][0]
    assert frequency[0] == 2e9
    assert abs(impedance.imag / (2 * math.pi * 2e9 * 1e-9) - 1) < 0.01
    assert abs(impedance.imag / impedance.real - 8) < 0.05


def losses(folder, name):
    _, columns = wrdata.read(folder / name, "frequency", ["v(pm)", "v(sm)", "v(pz)", "v(bm)"])
    return {node: values[0].real for node, values in columns.items()}


def test_loss_resistors_follow_tc1_and_stay_put_without_it(tmp_path):
    folder = simulate(tmp_path)
    cold, hot = losses(folder, "metal_27.txt"), losses(folder, "metal_85.txt")
    assert cold["v(pm)"] == pytest.approx(2 * math.pi * 2e9 * 19e-9 / 8, rel=1e-3)
    assert cold["v(sm)"] == pytest.approx(2 * math.pi * 2e9 * 14e-9 / 8, rel=1e-3)
    assert cold["v(bm)"] == pytest.approx(2 * math.pi * 2e9 * 1e-9 / 8, rel=1e-3)
    for node in ("v(pm)", "v(sm)", "v(bm)"):
        assert hot[node] / cold[node] == pytest.approx(1 + 0.003 * (85 - 27), rel=1e-4), node
    assert hot["v(pz)"] == pytest.approx(cold["v(pz)"], rel=1e-9)
