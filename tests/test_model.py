import math
import shutil
import subprocess

import pytest

from support import CASES, ROOT

import ip2
import wrdata
from wrdata import InputError


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    assert shutil.which("openvaf"), "openvaf is not on PATH"
    target = tmp_path_factory.mktemp("model") / "tabrix.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "tabrix.va"), "-o", str(target)],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return target


def simulate(folder, osdi, case, replacements=()):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    text = (CASES / case).read_text()
    for old, new in replacements:
        assert old in text
        text = text.replace(old, new)
    (folder / case).write_text(text)
    shutil.copyfile(osdi, folder / "tabrix.osdi")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", case], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "error" not in (done.stdout + done.stderr).lower(), done.stdout + done.stderr
    return folder


@pytest.mark.parametrize("low_gain, shunt, load", [(1.8, 150.0, 100.0), (1.8, 75.0, 60.0), (0.0, 150.0, 300.0)])
def test_low_gain_shunt_beside_the_load(tmp_path, osdi, low_gain, shunt, load):
    replacements = [("LOW_GAIN", str(low_gain)), ("R_SH", str(shunt))]
    folder = simulate(tmp_path, osdi, "model_low_gain.cir", replacements)
    frequency, columns = wrdata.read(folder / "gain.txt", "frequency")
    # closed, each half sees R_L || R_SH; open, R_L alone
    expected_db = 20 * math.log10(24e-3 * 1.85 * load)
    for gain in columns["gain"]:
        assert 20 * math.log10(abs(gain)) == pytest.approx(expected_db, abs=0.01)


def test_gain_to_x_and_input_match(tmp_path, osdi):
    frequency, columns = wrdata.read(simulate(tmp_path, osdi, "model_gain.cir") / "gain.txt", "frequency")
    # g_m (1 + A) R_L = 24 mS x 1.85 x 300 ohm; 2 / (g_m (1 + A)(1 - n k)) = 100.1 ohm
    expected_db = 20 * math.log10(24e-3 * 1.85 * 300)
    assert expected_db == pytest.approx(22.49, abs=0.01)
    for gain, impedance in zip(columns["gain"], columns["zin"]):
        assert 20 * math.log10(abs(gain)) == pytest.approx(expected_db, abs=0.01)
        assert impedance.real == pytest.approx(2 / (24e-3 * 1.85 * 0.45), rel=1e-3)
        assert abs(impedance.imag) < 0.01


def hand_iip2_dbm(a2p, a2n):
    """Matched CG halves, g_m (1 + A) = 20 mS against 50 ohm: the differential IM2 current splits
    equally between the source resistor and the boosted source, so it reaches the load halved, and
    IM2 / fundamental = |a2p - a2n| (1 + A) a / (4 g_m) with a the source's amplitude a tone."""
    boost = 1.85
    gm = 20e-3 / boost
    amplitude = 14.142e-3 / 2
    ratio = abs(a2p - a2n) * boost * amplitude / (4 * gm)
    return -30 - 20 * math.log10(ratio)


@pytest.mark.parametrize("a2p, a2n", [(0.11, 0.09), (0.09, 0.11), (0.12, 0.08)])
def test_iip2_from_a2_imbalance(tmp_path, osdi, a2p, a2n):
    folder = simulate(tmp_path, osdi, "model_iip2.cir", [("a2p=A_P", f"a2p={a2p}"), ("a2n=A_N", f"a2n={a2n}")])
    figures = ip2.measure(folder / "ip2.txt", 2.40e9, 2.44e9, -30.0, 2, 20.0)
    # The rectified dc shifts each source and so its g_m a little, which the hand figure leaves out.
    assert figures["iip2_dbm"] == pytest.approx(hand_iip2_dbm(a2p, a2n), abs=0.3)


def test_iip2_of_an_odd_only_model_cannot_be_read(tmp_path, osdi):
    folder = simulate(tmp_path, osdi, "model_iip2.cir", [("a2p=A_P", "a2p=0"), ("a2n=A_N", "a2n=0")])
    with pytest.raises(InputError, match="no second-order product"):
        ip2.measure(folder / "ip2.txt", 2.40e9, 2.44e9, -30.0, 2, 20.0)


def test_iip2_of_balanced_halves_is_the_floor_bound(tmp_path, osdi):
    folder = simulate(tmp_path, osdi, "model_iip2.cir", [("a2p=A_P", "a2p=0.1"), ("a2n=A_N", "a2n=0.1")])
    figures = ip2.measure(folder / "ip2.txt", 2.40e9, 2.44e9, -30.0, 2, 20.0)
    assert figures["im2_below_floor"] == 1
    assert figures["iip2_dbm"] > hand_iip2_dbm(0.11, 0.09) + 20
