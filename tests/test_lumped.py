import math
import shutil
import subprocess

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
