import math

import numpy as np
import pytest

from support import CASES, assert_fails, figures, run, write_wrdata

STEP = 1e-9
END = 2e-6
RAMP = 100e-9
SUPPLY = 9e-3


def rising(time, final, start, decay):
    after = np.maximum(time - start, 0.0)
    return final * (1 - np.exp(-after / decay))


def record(path, decay_a=80e-9, decay_b=80e-9, supply_decay=80e-9, current=3e-3,
           end=END, drift=0.0, start_a=RAMP):
    time = np.arange(round(end / STEP) + 1) * STEP
    m1a = rising(time, current, start_a, decay_a) * (1 + drift * time / end)
    m1b = rising(time, current * 1.01, RAMP, decay_b)
    supply = rising(time, SUPPLY, RAMP, supply_decay)
    return write_wrdata(path, "time", time, [
        ("i(l.xdut.xtp.lp)", m1a), ("i(l.xdut.xtn.lp)", m1b), ("i(vdd)", -supply)])


def settled_ns(decay):
    return (RAMP + decay * math.log(100)) * 1e9


@pytest.mark.parametrize("current", [3e-3, 2e-3])
def test_known_start_up(tmp_path, current):
    values = figures(run("startup", record(tmp_path / "startup.txt", supply_decay=60e-9,
                                           current=current)))
    assert values["i_m1_ma"] == pytest.approx(current * 1e3, rel=1e-5)
    assert values["i_m1b_ma"] == pytest.approx(current * 1.01e3, rel=1e-5)
    assert values["settle_ns"] == pytest.approx(settled_ns(80e-9), abs=0.5)
    assert values["supply_ma"] == pytest.approx(9.0, rel=1e-5)
    assert values["supply_settle_ns"] == pytest.approx(settled_ns(60e-9), abs=0.5)


@pytest.mark.parametrize("decay_a, decay_b", [(80e-9, 120e-9), (120e-9, 80e-9)])
def test_slower_side_sets_the_settling(tmp_path, decay_a, decay_b):
    values = figures(run("startup", record(tmp_path / "startup.txt", decay_a=decay_a,
                                           decay_b=decay_b)))
    assert values["settle_ns"] == pytest.approx(settled_ns(120e-9), abs=0.5)


def test_band_option(tmp_path):
    values = figures(run("startup", record(tmp_path / "startup.txt"), "--band", 0.001))
    assert values["settle_ns"] == pytest.approx((RAMP + 80e-9 * math.log(1000)) * 1e9, abs=0.5)


def test_late_start_fails(tmp_path):
    # 1% is reached at 900 ns + 4.6 * 30 ns = 1038 ns, after half the 2 us record
    assert_fails(run("startup", record(tmp_path / "startup.txt", decay_a=30e-9, start_a=900e-9)),
                 "M1A current has not settled: it enters the 1% band at 1038 ns")


def test_slow_settling_fails(tmp_path):
    assert_fails(run("startup", record(tmp_path / "startup.txt", decay_b=250e-9)),
                 "M1B current has not settled: it moves 0.49")


def test_slow_drift_fails(tmp_path):
    assert_fails(run("startup", record(tmp_path / "startup.txt", drift=0.008)),
                 "M1A current has not settled: it moves")


def test_record_ending_outside_the_band_fails(tmp_path):
    path = record(tmp_path / "startup.txt")
    lines = path.read_text().splitlines()
    fields = lines[-1].split()
    fields[-1] = "-1.0e-02"
    path.write_text("\n".join(lines[:-1] + [" ".join(fields)]) + "\n")
    assert_fails(run("startup", path), "supply current has not settled: outside the 1% band at the end")


@pytest.mark.parametrize("name, fragment", [
    ("absent.txt", "cannot read"),
    ("startup_garbled.txt", "line 3 has 3 fields"),
    ("startup_no_primary.txt", "no column 'i(l.xdut.xtn.lp)'"),
])
def test_bad_inputs(name, fragment):
    assert_fails(run("startup", CASES / name), fragment)
