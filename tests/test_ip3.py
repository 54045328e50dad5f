import numpy as np
import pytest

from support import CASES, assert_fails, figures, run, write_wrdata

F1 = 2.40e9
F2 = 2.44e9
STEP = 25e-12
AMPLITUDE_LOW = 0.1
AMPLITUDE_HIGH = 0.05


def two_tone(path, im3_low_dbc, im3_high_dbc, step=STEP, duration=50e-9, junk_until=20e-9,
             last_sample=0.0):
    time = np.arange(round(duration / step) + 1) * step
    tone = lambda frequency, amplitude, phase: amplitude * np.cos(
        2 * np.pi * frequency * time + phase)
    differential = (
        tone(F1, AMPLITUDE_LOW, 0.3) + tone(F2, AMPLITUDE_HIGH, -1.1)
        + tone(2 * F1 - F2, AMPLITUDE_LOW * 10 ** (im3_low_dbc / 20), 2.0)
        + tone(2 * F2 - F1, AMPLITUDE_HIGH * 10 ** (im3_high_dbc / 20), -0.4)
        + tone(3 * F1 - 2 * F2, 0.02, 0.0)
        + tone(2 * F1, 0.03, 0.5)
        + 0.01)
    # settling junk on the im3 bin, before the window
    differential += np.where(time < junk_until, tone(2 * F1 - F2, 0.05, 0.0), 0.0)
    differential[-1] += last_sample
    common = 0.6 + tone(F1, 0.2, 0.0)
    return write_wrdata(path, "time", time,
                        [("v(outp)", common + differential / 2),
                         ("v(outn)", common - differential / 2)])


@pytest.mark.parametrize("im3_low, im3_high", [(-40.0, -50.0), (-50.0, -40.0)])
def test_known_im3_both_orders(tmp_path, im3_low, im3_high):
    path = two_tone(tmp_path / "ip3.txt", im3_low, im3_high)
    values = figures(run("ip3", path, "--f1", F1, "--f2", F2, "--pin-dbm", -30))
    assert values["im3_low_dbc"] == pytest.approx(im3_low, abs=0.01)
    assert values["im3_high_dbc"] == pytest.approx(im3_high, abs=0.01)
    assert values["iip3_low_dbm"] == pytest.approx(-30 - im3_low / 2, abs=0.01)
    assert values["iip3_high_dbm"] == pytest.approx(-30 - im3_high / 2, abs=0.01)
    assert values["iip3_dbm"] == pytest.approx(-10.0, abs=0.01)


def test_several_periods(tmp_path):
    path = two_tone(tmp_path / "ip3.txt", -46.0, -52.0, duration=75e-9)
    values = figures(run("ip3", path, "--f1", F1, "--f2", F2, "--pin-dbm", -20,
                         "--periods", 2))
    assert values["iip3_dbm"] == pytest.approx(3.0, abs=0.01)
    assert_fails(run("ip3", path, "--f1", F1, "--f2", F2, "--pin-dbm", -20, "--periods", 4),
                 "does not fit")


def test_window_is_exactly_the_last_period(tmp_path):
    # Junk runs up to the window's first sample (25 ns) and sits on the last sample, which
    # duplicates the first. Only a window of exactly [25, 50) ns reads the clean tones.
    path = two_tone(tmp_path / "ip3.txt", -40.0, -50.0, junk_until=25e-9 - STEP / 2,
                    last_sample=1.0)
    values = figures(run("ip3", path, "--f1", F1, "--f2", F2, "--pin-dbm", -30))
    assert values["im3_low_dbc"] == pytest.approx(-40.0, abs=0.01)
    assert values["im3_high_dbc"] == pytest.approx(-50.0, abs=0.01)


def test_sample_rate_too_low(tmp_path):
    path = two_tone(tmp_path / "ip3.txt", -40.0, -50.0, step=125e-12)
    assert_fails(run("ip3", path, "--f1", F1, "--f2", F2, "--pin-dbm", -30), "below 4x")


def test_step_not_dividing_the_beat(tmp_path):
    path = two_tone(tmp_path / "ip3.txt", -40.0, -50.0, step=30e-12)
    assert_fails(run("ip3", path, "--f1", F1, "--f2", F2, "--pin-dbm", -30),
                 "not a whole number")


def test_non_uniform_time(tmp_path):
    path = two_tone(tmp_path / "ip3.txt", -40.0, -50.0)
    lines = path.read_text().splitlines()
    fields = lines[1500].split()
    fields[0] = f"{float(fields[0]) + 1e-13:.15e}"
    lines[1500] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run("ip3", path, "--f1", F1, "--f2", F2, "--pin-dbm", -30), "not uniform")


@pytest.mark.parametrize("name, fragment", [
    ("absent.txt", "cannot read"),
    ("ip3_garbled.txt", "line 4: cannot parse"),
    ("ip3_no_outn.txt", "no column 'v(outn)'"),
])
def test_bad_inputs(name, fragment):
    assert_fails(run("ip3", CASES / name, "--f1", F1, "--f2", F2, "--pin-dbm", -30), fragment)


def test_swapped_tones_fail(tmp_path):
    path = two_tone(tmp_path / "ip3.txt", -40.0, -50.0)
    assert_fails(run("ip3", path, "--f1", F2, "--f2", F1, "--pin-dbm", -30), "below --f2")
