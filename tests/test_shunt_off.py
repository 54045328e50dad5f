import math
import os
import subprocess
import sys

import numpy as np
import pytest

from support import CASES, ROOT, assert_fails, figures

sys.path.insert(0, str(ROOT / "benches"))
import shunt_off  # noqa: E402

OMEGA = 2 * math.pi * 2.5e9
MIM = 1.0e-12 + 10e-15


def series(behind):
    return MIM * behind / (MIM + behind)


def bench(tmp_path, core="shunt_off_core.spice"):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    command = [sys.executable, "benches/shunt_off.py", "--dir", str(tmp_path / "run"),
               "--netlist", str(CASES / core), "--header", str(CASES / "shunt_off_header.spice"),
               "--top", str(CASES / "shunt_off_top.spice")]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120,
                          env=environment)


def cost_db(load_p, load_n):
    # 10 mS into 2 kohm on each side, followed by unity buffers
    z_p = 2e3 / (1 + 1j * OMEGA * 2e3 * load_p)
    z_n = 2e3 / (1 + 1j * OMEGA * 2e3 * load_n)
    return 20 * math.log10(2e3 / abs((z_p + z_n) / 2))


@pytest.mark.parametrize("core, behind_p, behind_n", [
    ("shunt_off_core.spice", 20e-15, 30e-15),
    ("shunt_off_core_swapped.spice", 30e-15, 20e-15),
])
def test_load_and_cost_of_a_known_shunt_both_orders(tmp_path, core, behind_p, behind_n):
    values = figures(bench(tmp_path, core))
    load_p, load_n = series(behind_p), series(behind_n)
    assert values["load_xp_ff"] == pytest.approx(load_p * 1e15, rel=1e-3)
    assert values["load_xn_ff"] == pytest.approx(load_n * 1e15, rel=1e-3)
    assert values["load_max_ff"] == pytest.approx(max(load_p, load_n) * 1e15, rel=1e-3)
    assert values["gain_cost_db"] == pytest.approx(cost_db(load_p, load_n), rel=1e-3)
    assert values["gain_cost_db"] > 0


def test_variants_move_the_plate_coupling_with_the_mim():
    probed, bare, moved = shunt_off.variants((CASES / "shunt_off_core.spice").read_text())
    assert moved == 2
    assert "X0 xp_shunt shp sky130_fd_pr__cap_mim_m3_1 w=40 l=25" in probed
    assert "C0 shp xp_shunt 10f" in probed
    assert "C2 xn_shunt shn 10f" in probed
    assert "vshuntp xp xp_shunt 0" in probed
    for card in ("X0 ", "X1 ", "C0 ", "C2 "):
        assert not any(line.startswith(card) for line in bare.splitlines())
    assert "C1 shp vss 20f" in bare and "X2 vdd vss" in bare
    assert "vshuntn xn xn_shunt 0" in bare


@pytest.mark.parametrize("core, fragment", [
    ("shunt_off_core_no_xn.spice", "no MIM in core has its top plate on xn"),
    ("shunt_off_core_garbled.spice", "has no .ends"),
    ("absent.spice", "cannot read"),
])
def test_bad_netlists_fail(tmp_path, core, fragment):
    assert_fails(bench(tmp_path, core), fragment)


def test_missing_header_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    done = subprocess.run(
        [sys.executable, "benches/shunt_off.py", "--dir", str(tmp_path / "run"),
         "--netlist", str(CASES / "shunt_off_core.spice"), "--top", str(CASES / "shunt_off_top.spice")],
        cwd=ROOT, capture_output=True, text=True, timeout=60, env=environment)
    assert_fails(done, "SIGNOFF_HEADER")


def test_a_wrdata_file_without_the_point_fails(tmp_path):
    path = tmp_path / "shunt_off.txt"
    path.write_text(" frequency gain yp yp yn yn\n 1e9 20 0 1e-6 0 1e-6\n 2e9 20 0 1e-6 0 1e-6\n")
    with pytest.raises(shunt_off.InputError, match="no point at 2.5e"):
        shunt_off.read(path)
