import math

import numpy as np
import pytest

from support import CASES, assert_fails, figures, run, write_wrdata

RISE = 100e-9
FALL = 10.2e-6
END = 14.2e-6
HIGH = 1.8
SUPPLY = 9.4e-3
CURRENT = 2.9e-3
OFF = 3e-6
# the leakage still falls a little in power-down, 0.1 uA per us
OFF_SLOPE = 0.1


def grid():
    """Coarse steps with fine ones round the edges and the wake-up, as ngspice takes them."""
    coarse = np.arange(0, END, 10e-9)
    fine = np.concatenate([np.arange(RISE - 20e-9, RISE + 20e-9, 1e-9),
                           np.arange(FALL - 20e-9, FALL + 1.5e-6, 2e-9)])
    return np.unique(np.round(np.concatenate([coarse, fine, [END]]), 15))


def control(time, rise=RISE, fall=FALL):
    up = np.clip((time - rise) / 1e-9 + 0.5, 0, 1)
    down = np.clip((time - fall) / 1e-9 + 0.5, 0, 1)
    return HIGH * (up - down)


def current(time, before, after, decay, rise=RISE, fall=FALL):
    """before until power_down rises, falling to nothing, then rising to after once it falls"""
    on = np.where(time < rise, before, before * np.exp(-np.maximum(time - rise, 0) / 50e-9))
    woken = after * (1 - np.exp(-np.maximum(time - fall, 0) / decay))
    return np.where(time < fall, on, woken)


def record(path, m1=CURRENT, supply=SUPPLY, off=OFF, decay_a=80e-9, decay_b=80e-9,
           supply_decay=90e-9, wake_a=None, sign=-1, pd=None):
    time = grid()
    supply_current = current(time, supply, supply, supply_decay)
    leak = off + OFF_SLOPE * (time - RISE)
    supply_current += np.where((time > RISE) & (time < FALL), leak, 0.0)
    return write_wrdata(path, "time", time, [
        ("i(l.xdut.xtp.lp)", current(time, m1, m1 if wake_a is None else wake_a, decay_a)),
        ("i(l.xdut.xtn.lp)", current(time, m1 * 1.01, m1 * 1.01, decay_b)),
        ("i(vdd)", sign * supply_current),
        ("v(pd)", control(time) if pd is None else pd(time))])


def wake_ns(decay):
    return decay * math.log(100) * 1e9


def off_mean_ua(off, hold=10e-6, window=1e-6):
    return (off + OFF_SLOPE * (hold - window / 2)) * 1e6


@pytest.mark.parametrize("m1, supply, off", [(CURRENT, SUPPLY, OFF),
                                             (CURRENT / 2, SUPPLY / 2, 2 * OFF)])
def test_known_power_down_and_wake_up(tmp_path, m1, supply, off):
    values = figures(run("powerdown", record(tmp_path / "pd.txt", m1=m1, supply=supply, off=off)))
    # mean over the microsecond before the 10 us point, not the value at it
    assert values["off_supply_ua"] == pytest.approx(off_mean_ua(off), rel=1e-4)
    assert values["i_m1_ma"] == pytest.approx(m1 * 1e3, rel=1e-5)
    assert values["i_m1b_ma"] == pytest.approx(m1 * 1.01e3, rel=1e-5)
    assert values["supply_ma"] == pytest.approx(supply * 1e3, rel=1e-5)
    assert values["wake_ns"] == pytest.approx(wake_ns(80e-9), abs=0.5)
    assert values["wake_supply_ns"] == pytest.approx(wake_ns(90e-9), abs=0.5)


@pytest.mark.parametrize("decay_a, decay_b", [(80e-9, 150e-9), (150e-9, 80e-9)])
def test_slower_side_sets_the_wake_up(tmp_path, decay_a, decay_b):
    values = figures(run("powerdown", record(tmp_path / "pd.txt", decay_a=decay_a,
                                             decay_b=decay_b)))
    assert values["wake_ns"] == pytest.approx(wake_ns(150e-9), abs=0.5)


def test_hold_and_window_options(tmp_path):
    values = figures(run("powerdown", record(tmp_path / "pd.txt"), "--hold", 5e-6,
                         "--window", 0.5e-6))
    assert values["off_supply_ua"] == pytest.approx(off_mean_ua(OFF, 5e-6, 0.5e-6), rel=1e-4)


def test_control_starting_high_fails(tmp_path):
    inverted = record(tmp_path / "pd.txt", pd=lambda time: HIGH - control(time))
    assert_fails(run("powerdown", inverted), "v(pd) is high at the start")


def test_extra_edge_fails(tmp_path):
    twice = record(tmp_path / "pd.txt",
                   pd=lambda time: control(time) + control(time, 12e-6, 13e-6))
    assert_fails(run("powerdown", twice), "must rise once and fall once, found 4 edges")


def test_fall_before_the_reading_fails(tmp_path):
    early = record(tmp_path / "pd.txt", pd=lambda time: control(time, RISE, 8.1e-6))
    assert_fails(run("powerdown", early), "falls 8 us after it rises, before the supply current")


def test_slow_wake_up_fails(tmp_path):
    assert_fails(run("powerdown", record(tmp_path / "pd.txt", decay_b=700e-9)),
                 "M1B current has not settled: it moves")


def test_wake_up_to_another_current_fails(tmp_path):
    assert_fails(run("powerdown", record(tmp_path / "pd.txt", wake_a=CURRENT * 0.97)),
                 "M1A current wakes up to")


def test_supply_of_the_wrong_sign_fails(tmp_path):
    assert_fails(run("powerdown", record(tmp_path / "pd.txt", sign=1)),
                 "supply current after the wake-up is not positive")


@pytest.mark.parametrize("name, fragment", [
    ("absent.txt", "cannot read"),
    ("powerdown_garbled.txt", "line 3 has 4 fields"),
    ("powerdown_no_control.txt", "no column 'v(pd)'"),
])
def test_bad_inputs(name, fragment):
    assert_fails(run("powerdown", CASES / name), fragment)
