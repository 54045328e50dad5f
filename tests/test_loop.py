import cmath
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from support import CASES, ROOT, assert_fails, figures, run

sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import loopgain  # noqa: E402


def standin_loop(frequency):
    """Loop gain of tests/cases/loop_standin_core.spice, written out by hand."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    gate = 20e3 + 1 / (s * 0.5e-12)
    z_eo = 1 / (1 / 5e6 + s * 5e-12 + 3 / gate)
    z_rs = 1 / (1 / 20e3 + s * 0.2e-12)
    return 20e-6 * z_eo / (1 + s * 20e3 * 0.5e-12) * 1e-3 * z_rs


def bisect(function, low, high):
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (function(low) > 0) == (function(middle) > 0):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def bench(tmp_path, *options, **replace):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    arguments = {"--dir": tmp_path / "run", "--netlist": CASES / "loop_standin_core.spice",
                 "--header": CASES / "loop_standin_header.spice",
                 "--top": CASES / "loop_standin_top.spice", **replace}
    command = [sys.executable, "benches/loop.py"]
    for key, value in arguments.items():
        command += [key, str(value)]
    return subprocess.run(command + list(options), cwd=ROOT, capture_output=True, text=True,
                          timeout=120, env=environment)


# probe arithmetic

@pytest.mark.parametrize("gain", [30.0, -30.0])
def test_tian_on_a_thevenin_break(gain):
    # driver: -gain * v(load) behind z_out; load: z_load. The return ratio is gain z_load / (z_out + z_load).
    frequency = np.array([1e3, 1e6, 1e9])
    z_out = 5e3 / (1 + 2j * np.pi * frequency * 1e-9)
    z_load = 1 / (2j * np.pi * frequency * 1e-12) + 100
    vb = -1 / (1 + gain + z_out / z_load)
    va = vb + 1
    node = 1 / (1 / z_load + (1 + gain) / z_out)
    iv = node / z_load
    expected = gain * z_load / (z_out + z_load)
    assert np.allclose(loopgain.tian(va, vb, iv), expected, rtol=1e-12)


def test_tian_rejects_a_dead_probe():
    with pytest.raises(loopgain.InputError, match="not in the loop"):
        loopgain.tian([1.0], [0.0], [1e-6])


# margins

def from_knots(x, gain_knots, phase_knots):
    x_gain, gain = zip(*gain_knots)
    x_phase, phase = zip(*phase_knots)
    gain_db = np.interp(x, x_gain, gain)
    phase_deg = np.interp(x, x_phase, phase)
    return 10 ** x, 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase_deg))


X = np.linspace(1, 9, 8001)


@pytest.mark.parametrize("first, second", [(-130.0, -150.0), (-150.0, -130.0)])
def test_least_phase_margin_of_two_crossings(first, second):
    # 0 dB is crossed down at x = 3, up at x = 4 and down at x = 5
    frequency, loop_gain = from_knots(
        X, [(1, 20), (3, 0), (3.5, -5), (4, 0), (4.5, 5), (5, 0), (9, -60)],
        [(1, 0), (3, first), (4, -140), (5, second), (6, -160), (7, -200), (9, -220)])
    found = loopgain.margins(frequency, loop_gain)
    assert found["pm_deg"] == pytest.approx(180 + min(first, second), abs=1e-6)
    assert found["crossover_hz"] == pytest.approx(1e3 if first < second else 1e5, rel=1e-6)


@pytest.mark.parametrize("first, second", [(-12.0, -20.0), (-20.0, -12.0)])
def test_least_gain_margin_of_two_crossings(first, second):
    # -180 degrees is crossed down at x = 6, up at x = 7 and down again at x = 8
    frequency, loop_gain = from_knots(
        X, [(1, 20), (3, 0), (6, first), (7, -16), (8, second), (9, -30)],
        [(1, 0), (3, -120), (6, -180), (6.5, -190), (7, -180), (7.5, -170), (8, -180),
         (9, -200)])
    found = loopgain.margins(frequency, loop_gain)
    assert found["gm_db"] == pytest.approx(-max(first, second), abs=1e-6)
    assert found["phase_crossover_hz"] == pytest.approx(1e6 if first > second else 1e8, rel=1e-6)
    assert found["pm_deg"] == pytest.approx(60.0, abs=1e-6)


def test_margins_of_a_loop_that_never_reaches_0_db():
    frequency, loop_gain = from_knots(X, [(1, -3), (9, -40)], [(1, 0), (9, -270)])
    with pytest.raises(loopgain.InputError, match="never crosses 0 dB: -3.00 dB"):
        loopgain.margins(frequency, loop_gain)


def test_margins_of_a_loop_whose_phase_never_reaches_minus_180(capsys):
    # the phase lags most at x = 9, where the gain is -30 dB
    frequency, loop_gain = from_knots(X, [(1, 40), (6, -30), (9, -30)], [(1, 0), (3, -90), (9, -179)])
    found = loopgain.margins(frequency, loop_gain)
    assert found["gm_db"] == pytest.approx(30.0, abs=0.01)
    assert "phase never crosses -180 deg" in capsys.readouterr().out


def test_margins_of_positive_feedback():
    frequency, loop_gain = from_knots(X, [(1, 40), (9, -120)], [(1, 180), (9, -90)])
    with pytest.raises(loopgain.InputError, match="positive feedback"):
        loopgain.margins(frequency, loop_gain)


# netlist probe

def test_probe_moves_every_finger_between_eo_and_rs_only():
    text, moved = loop.probe((CASES / "loop_fingers.spice").read_text())
    assert moved == 3
    lines = text.splitlines()
    assert "X0 rs eo_probe vss vss sky130_fd_pr__nfet_01v8" in lines[3]
    assert lines[4].startswith("X1 vss eo_probe rs vss ")
    assert lines[5].startswith("X2 rs eo_probe vss vss sky130_fd_pr__nfet_01v8 ad=1.45")
    assert lines[6].startswith("X3 eo sense et et ")
    assert lines[7].startswith("X4 eo ed vss vss ")
    assert lines[8].startswith("X5 rs rs et et ")
    assert lines[9:12] == ["X6 eo vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10", "C0 eo vss 1.2f",
                           "C1 rs eo 0.3f"]
    assert lines[12:] == ["vtian eo eo_probe dc 0 ac 1", "itian 0 eo dc 0 ac 0", ".ends"]


@pytest.mark.parametrize("text, fragment", [
    (".subckt buffer a b\n.ends\n", "no .subckt core"),
    (".subckt core a eo\nX0 rs eo vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n", "has no .ends"),
    (".subckt core a eo\nX0 vss eo vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n",
     "no MOS in core has its gate on eo and drain or source on rs"),
    (".subckt core a b\nX0 rs b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n", "no net eo"),
    (".subckt core a eo eo_probe\n.ends\n", "net eo_probe already exists"),
])
def test_probe_refuses(text, fragment):
    with pytest.raises(loop.InputError, match=fragment):
        loop.probe(text)


# the stand-in loop through the bench

def test_standin_loop_through_the_bench(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    values = figures(bench(tmp_path))

    crossover = bisect(lambda f: abs(standin_loop(f)) - 1, 1e5, 1e9)
    phase_crossover = bisect(lambda f: cmath.phase(-standin_loop(f)), 1e7, 1e9)
    pm = 180 + math.degrees(cmath.phase(standin_loop(crossover)))
    gm = -20 * math.log10(abs(standin_loop(phase_crossover)))
    assert values["loop_pm_deg"] == pytest.approx(pm, abs=0.3)
    assert values["loop_gm_db"] == pytest.approx(gm, abs=0.1)
    assert values["loop_crossover_hz"] == pytest.approx(crossover, rel=0.01)
    assert values["loop_phase_crossover_hz"] == pytest.approx(phase_crossover, rel=0.01)
    assert values["loop_dc_gain_db"] == pytest.approx(20 * math.log10(2000), abs=0.01)

    frequency, loop_gain = loopgain.read_probe(tmp_path / "run" / "loop_probe.txt")
    band = frequency < 1e9
    assert np.allclose(loop_gain[band], standin_loop(frequency[band]), rtol=0.01)


def test_bench_sets_the_dc_resistance(tmp_path):
    figures(bench(tmp_path, "--rdc", "0.3"))
    assert ".param rdc=0.3" in (tmp_path / "run" / "tabrix.spice").read_text().splitlines()


def test_bench_fails_on_a_weak_loop(tmp_path):
    netlist = tmp_path / "weak.spice"
    netlist.write_text((CASES / "loop_standin_core.spice").read_text()
                       .replace("gea vss eo rs vss 20u", "gea vss eo rs vss 1n"))
    assert_fails(bench(tmp_path, **{"--netlist": netlist}), "never crosses 0 dB: -20.0")


def test_bench_fails_on_a_simulation_error(tmp_path):
    assert_fails(bench(tmp_path, **{"--header": CASES / "loop_bad_header.spice"}), "ngspice")


def test_bench_fails_without_a_result(tmp_path):
    deck = tmp_path / "loop.sp"
    deck.write_text((ROOT / "benches" / "loop.sp").read_text().replace("wrdata loop_probe.txt",
                                                                       "print"))
    assert_fails(bench(tmp_path, **{"--deck": deck}), "loop_probe.txt: cannot read")


def test_bench_fails_without_its_environment(tmp_path):
    result = subprocess.run([sys.executable, "benches/loop.py"], cwd=ROOT, capture_output=True,
                            text=True, timeout=60,
                            env={key: value for key, value in os.environ.items()
                                 if not key.startswith("SIGNOFF_")})
    assert_fails(result, "SIGNOFF_DIR (or --dir) is not set")


def test_bench_fails_on_a_top_without_rdc(tmp_path):
    assert_fails(bench(tmp_path, "--rdc", "0.3", **{"--top": CASES / "loop_standin_header.spice"}),
                 "no '.param rdc=' line")


@pytest.mark.parametrize("name, fragment", [
    ("absent.txt", "cannot read"),
    ("loop_garbled.txt", "line 3 has 6 fields"),
    ("loop_no_iv.txt", "no column 'iv'"),
])
def test_bad_records(name, fragment):
    assert_fails(run("loopgain", CASES / name), fragment)
