import re
import shutil
import subprocess

import pytest

from support import CASES, ROOT


def run_pad(tmp_path, cell):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = (ROOT / "records" / "pad.sp").read_text().splitlines()
    deck[1:1] = [".param vdd=1.8", f".include {cell}"] if cell else [".param vdd=1.8"]
    (tmp_path / "pad.sp").write_text("\n".join(deck) + "\n")
    return subprocess.run(["ngspice", "-b", "pad.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=60)


def test_reads_a_known_capacitor_beside_a_resistor(tmp_path):
    done = run_pad(tmp_path, CASES / "pad_standin.spice")
    assert done.returncode == 0, done.stdout + done.stderr
    found = dict(re.findall(r"(?m)^(pad\w*_ff)\s*=\s*(\S+)", done.stdout))
    assert set(found) == {"pad_ff", "pad_low_ff", "pad_high_ff"}, done.stdout
    for value in found.values():
        assert float(value) == pytest.approx(150, rel=0.01)


def test_missing_pad_cell_fails(tmp_path):
    done = run_pad(tmp_path, None)
    assert done.returncode != 0, done.stdout
    assert "unknown subckt" in done.stdout + done.stderr
    assert "pad_ff" not in done.stdout
