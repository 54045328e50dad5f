import math
import re
import subprocess

import pytest

from support import CASES, ROOT, db20, run_bench_on

INPUT_OHMS = 60.0
INPUT_FARADS = 1e-12
X_GAIN = 4.0
OUTPUT_OHMS = 1e3
LOAD_FARADS = 150e-15


def input_impedance(hertz):
    """Across both inputs: two sides in series."""
    side = 1 / (1 / INPUT_OHMS + 2j * math.pi * hertz * INPUT_FARADS)
    return 2 * side


def s11_db(hertz):
    impedance = input_impedance(hertz)
    return db20(abs((impedance - 100) / (impedance + 100)))


def gain_db(hertz):
    return db20(X_GAIN / abs(1 + 2j * math.pi * hertz * OUTPUT_OHMS * LOAD_FARADS))


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    deck = (ROOT / "benches" / "ac.sp").read_text()
    assert "cop outp 0 150f\ncon outn 0 150f\n" in deck
    done = run_bench_on(CASES / "ac_standin.cir", "ac", tmp_path_factory.mktemp("ac"))
    values = {}
    for name, number in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout):
        assert name not in values, f"{name} printed twice"
        values[name] = float(number)
    return values


def test_gain_falls_with_the_output_pole(measured):
    assert measured["gain_max_db"] == pytest.approx(gain_db(1.0e9), abs=0.01)
    assert measured["gain_min_db"] == pytest.approx(gain_db(2.5e9), abs=0.01)
    assert measured["gain_2g_db"] == pytest.approx(gain_db(2.0e9), abs=0.01)


def test_gain_to_the_x_nodes(measured):
    assert measured["gain_x_min_db"] == pytest.approx(db20(X_GAIN), abs=0.01)
    assert measured["gain_x_1g6_db"] == pytest.approx(db20(X_GAIN), abs=0.01)


def test_input_match_against_100_ohm(measured):
    assert measured["s11_max_db"] == pytest.approx(s11_db(2.5e9), abs=0.01)
    assert measured["rin_1g6_ohm"] == pytest.approx(input_impedance(1.6e9).real, rel=1e-3)


# the step in low gain

def run_ac(tmp_path, low_gain):
    deck = (ROOT / "benches" / "ac.sp").read_text()
    assert ".param low_gain=0\n" in deck
    deck = deck.replace(".param low_gain=0\n", f".param low_gain={low_gain}\n")
    (tmp_path / "ac.sp").write_text(deck.replace(".include ../netlist/tabrix.spice",
                                                 f".include {CASES / 'ac_standin_low_gain.cir'}"))
    done = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return dict((name, float(number))
                for name, number in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout))


def test_step_in_low_gain_against_high_gain_at_2_ghz(tmp_path):
    values = run_ac(tmp_path, 1)
    assert values["gain_step_db"] == pytest.approx(db20(1 / 0.4), abs=0.001)
    assert values["gain_2g_db"] == pytest.approx(gain_db(2.0e9) - db20(1 / 0.4), abs=0.01)


def test_no_step_printed_in_high_gain(tmp_path):
    values = run_ac(tmp_path, 0)
    assert "gain_step_db" not in values
    assert values["gain_2g_db"] == pytest.approx(gain_db(2.0e9), abs=0.01)
