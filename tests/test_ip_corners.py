import os
import shutil
import subprocess
import sys
import tomllib

import pytest

from support import CASES, ROOT, assert_fails, corners_library

LIMITS = CASES / "corners.limits.toml"


def run(limits, runs, output, *more):
    return subprocess.run([sys.executable, "ip/corners.py", str(limits), str(runs), "--output", str(output),
                           "--kit-root", "/kit", *more], cwd=ROOT, capture_output=True, text=True, timeout=60)


def sections(text):
    """{name: [lines]} of the .lib sections of a library."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".lib"]:
            current = words[1]
            found[current] = []
        elif words[:1] == [".endl"]:
            assert words[1:] == [current]
            current = None
        elif current:
            found[current].append(line)
    return found


def copied_runs(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "corners", runs)
    return runs


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_a_section_for_each_corner_in_order(tmp_path):
    output = tmp_path / "corners.lib"
    result = run(LIMITS, CASES / "corners", output)
    assert result.returncode == 0, result.stderr
    found = sections(output.read_text())
    assert list(found) == ["tt", "slow"]
    slow = found["slow"]
    assert slow[0] == "* ss, 1.71 V, 85 C, res high, cap high"
    assert ".include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice" in slow
    assert slow[-2:] == [".temp 85", ".param vdd=1.71"]
    assert ".temp 27" in found["tt"] and ".param vdd=1.8" in found["tt"]
    assert not any("cells.spice" in line or line.startswith("vdd") for line in slow)


@pytest.mark.parametrize("corner, old, new, fragment", [
    ("slow", ".temp 85", ".temp 27", ".temp is not 85"),
    ("tt", ".param vdd=1.8", ".param vdd=1.71", "vdd is not 1.8"),
    ("slow", "res_high__cap_high.spice", "res_low__cap_low.spice", "no .include of rescap/res_high__cap_high"),
    ("slow", "models_fet.spice", "parameters_fet_tt.spice", "belongs to another corner"),
    ("tt", "* run at tt", "* the bench", "does not begin with"),
    ("slow", ".param vdd=1.71\n", "", "no '.param vdd=' line"),
])
def test_a_header_unlike_its_corner_fails(tmp_path, corner, old, new, fragment):
    runs = copied_runs(tmp_path)
    edit(runs / corner / "run.sp", old, new)
    output = tmp_path / "corners.lib"
    assert_fails(run(LIMITS, runs, output), fragment)
    assert not output.exists()


def test_a_missing_corner_fails(tmp_path):
    runs = copied_runs(tmp_path)
    shutil.rmtree(runs / "slow")
    assert_fails(run(LIMITS, runs, tmp_path / "corners.lib"), "cannot read")


def test_limits_without_corners_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "models"\n')
    assert_fails(run(limits, CASES / "corners", tmp_path / "corners.lib"), "defines no corner")


def test_library_of_the_benches_holds_the_corners_of_the_limits(tmp_path):
    """The headers of a real signoff run against signoff/tabrix.limits.toml, and ngspice reads a section."""
    library = corners_library(tmp_path)
    with open(ROOT / "signoff" / "tabrix.limits.toml", "rb") as stream:
        corners = tomllib.load(stream)["corner"]
    found = sections(library.read_text())
    assert list(found) == [corner["name"] for corner in corners]
    for corner in corners:
        assert f".temp {corner['temp']:g}" in found[corner["name"]]
        assert f".param vdd={corner['vdd']:g}" in found[corner["name"]]

    deck = tmp_path / "supply.sp"
    deck.write_text('* supply of one section\n.lib "tabrix_corners.lib" ss_hot\nv1 a 0 {vdd}\nr1 a 0 1k\n'
                    ".control\nop\nprint v(a)\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120, env={**os.environ, "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")})
    assert done.returncode == 0, done.stdout + done.stderr
    assert "v(a) = 1.710000e+00" in done.stdout, done.stdout
