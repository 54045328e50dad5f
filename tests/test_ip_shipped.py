import shutil
import subprocess
import sys

import pytest

from support import CASES, ROOT, assert_fails

IP = CASES / "shipped_ip.spice"
RUNS = CASES / "shipped_run"


def run(ip, runs, *cells):
    return subprocess.run([sys.executable, "ip/check_shipped.py", str(ip), str(runs), *cells],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def copied(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(RUNS, runs)
    return runs


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_identical_cells_pass():
    result = run(IP, RUNS, "core", "buffer")
    assert result.returncode == 0, result.stderr
    assert "as simulated in all 2 runs" in result.stdout


@pytest.mark.parametrize("old, new, fragment", [
    ("w=1.75 l=0.18\nX1", "w=1.76 l=0.18\nX1", "card 2"),
    ("C0 ga vss 1.25f", "C0 ga vss 1.52f", "card 5"),
    ("R0 sp__label1xt2 sp 0.5\n", "", "card 4"),
    ("X1 sn ga dp", "X1 ga sn dp", "card 3"),
])
def test_a_changed_core_in_one_run_fails(tmp_path, old, new, fragment):
    runs = copied(tmp_path)
    edit(runs / "ss_hot" / "cells.spice", old, new)
    assert_fails(run(IP, runs, "core"), fragment)
    assert_fails(run(IP, runs, "core"), "ss_hot")


@pytest.mark.parametrize("where", ["ip", "run"])
def test_a_device_more_on_either_side_fails(tmp_path, where):
    runs = copied(tmp_path)
    ip = tmp_path / "ip.spice"
    shutil.copy(IP, ip)
    target = ip if where == "ip" else runs / "tt" / "cells.spice"
    edit(target, "C0 ga vss 1.25f\n", "C0 ga vss 1.25f\nC1 dp vss 2f\n")
    assert_fails(run(ip, runs, "core"), "card 6")


def test_missing_cell_fails(tmp_path):
    runs = copied(tmp_path)
    edit(runs / "tt" / "cells.spice", ".subckt buffer", ".subckt buf")
    assert_fails(run(IP, runs, "core", "buffer"), "defines no subckt buffer")
    assert_fails(run(IP, RUNS, "core", "esd_pad"), "defines no subckt tabrix_esd_pad")


def test_missing_files_fail(tmp_path):
    runs = copied(tmp_path)
    (runs / "tt" / "cells.spice").unlink()
    assert_fails(run(IP, runs, "core"), "cannot read")
    assert_fails(run(tmp_path / "absent.spice", RUNS, "core"), "cannot read")
    empty = tmp_path / "empty"
    empty.mkdir()
    assert_fails(run(IP, empty, "core"), "holds no run folder")
    assert_fails(run(IP, tmp_path / "absent", "core"), "holds no run folder")
