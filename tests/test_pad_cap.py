import re
import shutil
import subprocess

import pytest

from support import CASES, ROOT

LEVELS = {"pad_low_ff": 0.078, "pad_typ_ff": 0.086, "pad_high_ff": 0.095}


def run_bench(tmp_path, cell):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = (ROOT / "benches" / "pad_cap.sp").read_text().splitlines()
    deck[1:1] = [".param vdd=1.8", f".include {cell}"] if cell else [".param vdd=1.8"]
    (tmp_path / "pad_cap.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "pad_cap.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=60)
    return done, {name: float(value) for name, value in
                  re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout)}


def junction_ff(reverse):
    return 100 / (1 + reverse / 0.7) ** 0.5


def test_junction_to_vss_is_largest_at_the_lowest_level(tmp_path):
    done, found = run_bench(tmp_path, CASES / "pad_cap_falling.spice")
    assert done.returncode == 0, done.stdout + done.stderr
    for name, level in LEVELS.items():
        assert found[name] == pytest.approx(50 + junction_ff(level), abs=0.01)
    assert found["pad_ff"] == pytest.approx(found["pad_low_ff"], abs=1e-6)
    assert found["pad_low_ff"] > found["pad_high_ff"] + 0.5


def test_junction_to_vdd_is_largest_at_the_highest_level(tmp_path):
    done, found = run_bench(tmp_path, CASES / "pad_cap_rising.spice")
    assert done.returncode == 0, done.stdout + done.stderr
    for name, level in LEVELS.items():
        assert found[name] == pytest.approx(50 + junction_ff(1.8 - level), abs=0.01)
    assert found["pad_ff"] == pytest.approx(found["pad_high_ff"], abs=1e-6)
    assert found["pad_high_ff"] > found["pad_low_ff"] + 0.1


def test_leakage_is_split_between_the_two_supplies(tmp_path):
    done, found = run_bench(tmp_path, CASES / "pad_cap_falling.spice")
    assert done.returncode == 0, done.stdout + done.stderr
    # 0.086 V across 1 Gohm to vss, 1.714 V across 2 Gohm from vdd, both read as reverse current
    assert found["ndiode_pa"] == pytest.approx(-86, rel=0.01)
    assert found["pdiode_pa"] == pytest.approx(-857, rel=0.01)


def test_missing_pad_cell_fails(tmp_path):
    done, found = run_bench(tmp_path, None)
    assert done.returncode != 0, done.stdout
    assert "unknown subckt" in done.stdout + done.stderr
    assert "pad_ff" not in found
