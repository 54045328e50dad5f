import math

import numpy as np
import pytest

from support import CASES, assert_fails, db20, figures, plain_lines, run, write_wrdata

STEP = 20e-12
KICK_DM = 5e-9
KICK_CM = 40e-9
TONE_START = 80e-9
END = 180e-9
SWITCH = 185e-9
LOW_FROM = 200e-9
LOW_END = 300e-9
TONE = 2.0e9
SPUR = 1.23e9
VIN = 0.01
GAIN_DB = 12.0
OPTIONS = ["--vdd", 1.8, "--kick-dm", KICK_DM, "--kick-cm", KICK_CM,
           "--tone-start", TONE_START, "--power-from", 150e-9, "--power-to", 170e-9]


def ringing(time, kick, amplitude, decay, frequency, until=1.0):
    after = time - kick
    return np.where((after >= 0) & (after < until), amplitude * np.exp(-np.maximum(after, 0) / decay)
                    * np.cos(2 * np.pi * frequency * after), 0.0)


def bench(path, dm_decay=1e-9, cm_decay=1e-9, conversion_decay=1.5e-9, spur_dbc=-45.0,
          dm_kick=0.1, dm_until=1.0, conversion=0.01, tone_start=TONE_START, low_gain_db=None,
          low_spur_dbc=-45.0):
    """A record up to END, or with low_gain_db up to LOW_END, the gain stepping down at
    SWITCH and a slow settling tail that has died out by LOW_FROM."""
    end = END if low_gain_db is None else LOW_END
    time = np.arange(round(end / STEP) + 1) * STEP
    tone_on = time >= tone_start - STEP / 2
    vin = np.where(tone_on, VIN * np.cos(2 * np.pi * TONE * time), 0.0)
    out_tone = VIN * 10 ** (GAIN_DB / 20)
    if low_gain_db is not None:
        out_tone = np.where(time < SWITCH, out_tone, VIN * 10 ** (low_gain_db / 20))
    tone = lambda frequency, amplitude, phase: np.where(
        tone_on, amplitude * np.cos(2 * np.pi * frequency * time + phase), 0.0)
    differential = (
        0.02
        + ringing(time, KICK_DM, dm_kick, dm_decay, 3e9, until=dm_until)
        + ringing(time, KICK_CM, conversion, conversion_decay, 3e9, until=10e-9)
        + tone(TONE, out_tone, -0.7)
        + tone(2 * TONE, out_tone * 0.1, 0.2)
        + tone(3 * TONE, out_tone * 0.05, 0.9)
        + tone(SPUR, out_tone * 10 ** (np.where(time < SWITCH, spur_dbc, low_spur_dbc) / 20), 1.3)
        + np.where(time >= SWITCH, 0.05 * np.exp(-np.maximum(time - SWITCH, 0) / 1e-9), 0.0))
    common = (0.9 + ringing(time, KICK_CM, 0.05, cm_decay, 2.5e9)
              + tone(1.5e9, 0.05, 0.0))
    in_window = (time >= 150e-9 - STEP / 2) & (time <= 170e-9 + STEP / 2)
    supply = np.where(in_window, -5e-3 + 1e-3 * np.sin(2 * np.pi * 1e9 * time), -20e-3)
    return write_wrdata(path, "time", time, [
        ("v(outp)", common + differential / 2), ("v(outn)", common - differential / 2),
        ("v(rfp)", 0.3 + vin / 2), ("v(rfn)", 0.3 - vin / 2), ("i(vdd)", supply)])


def ringdown_db(decay):
    return db20(math.exp(5e-9 / decay))


@pytest.mark.parametrize("cm_decay, conversion_decay", [(1e-9, 1.5e-9), (1.5e-9, 1e-9)])
def test_passing_bench_both_orders(tmp_path, cm_decay, conversion_decay):
    path = bench(tmp_path / "func.txt", cm_decay=cm_decay, conversion_decay=conversion_decay)
    values = figures(run("func", path, *OPTIONS))
    assert values["power_mw"] == pytest.approx(9.0, rel=1e-6)
    assert values["ringdown_dm_db"] == pytest.approx(ringdown_db(1e-9), abs=0.05)
    assert values["ringdown_cm_db"] == pytest.approx(ringdown_db(1.5e-9), abs=0.05)
    assert values["worst_spur_dbc"] == pytest.approx(-45.0, abs=0.01)
    assert values["worst_spur_freq_hz"] == pytest.approx(SPUR)
    assert values["gain_tran_db"] == pytest.approx(12.0, abs=0.001)


def test_spur_above_floor_suppresses_gain(tmp_path):
    path = bench(tmp_path / "func.txt", spur_dbc=-35.0)
    result = run("func", path, *OPTIONS)
    values = figures(result)
    assert values["worst_spur_dbc"] == pytest.approx(-35.0, abs=0.01)
    assert "gain_tran_db" not in values
    assert any("spur" in line for line in plain_lines(result))
    values = figures(run("func", path, *OPTIONS, "--spur-floor-dbc", -30))
    assert values["gain_tran_db"] == pytest.approx(12.0, abs=0.001)


def test_slow_dm_ringdown_suppresses_gain(tmp_path):
    path = bench(tmp_path / "func.txt", dm_decay=3e-9)
    result = run("func", path, *OPTIONS)
    values = figures(result)
    assert values["ringdown_dm_db"] == pytest.approx(ringdown_db(3e-9), abs=0.05)
    assert "gain_tran_db" not in values
    assert any("dm ring-down" in line for line in plain_lines(result))


@pytest.mark.parametrize("cm_decay, conversion_decay", [(3e-9, 1e-9), (1e-9, 3e-9)])
def test_slow_cm_ringdown_suppresses_gain(tmp_path, cm_decay, conversion_decay):
    path = bench(tmp_path / "func.txt", cm_decay=cm_decay, conversion_decay=conversion_decay)
    result = run("func", path, *OPTIONS)
    values = figures(result)
    assert values["ringdown_cm_db"] == pytest.approx(ringdown_db(3e-9), abs=0.05)
    assert "gain_tran_db" not in values
    assert any("cm ring-down" in line for line in plain_lines(result))


def test_balanced_cm_kick_reads_common_mode_only(tmp_path):
    path = bench(tmp_path / "func.txt", cm_decay=1.5e-9, conversion=0.0, dm_until=20e-9)
    result = run("func", path, *OPTIONS)
    assert figures(result)["ringdown_cm_db"] == pytest.approx(ringdown_db(1.5e-9), abs=0.05)
    assert any("differential response under 1 mV" in line for line in plain_lines(result))


def test_growing_dm_after_cm_kick_fails(tmp_path):
    path = bench(tmp_path / "func.txt", conversion=0.5e-3, conversion_decay=-5e-9)
    values = figures(run("func", path, *OPTIONS))
    assert values["ringdown_cm_db"] == pytest.approx(db20(1e-3 / (0.5e-3 * math.exp(6 / 5))), abs=0.05)
    assert "gain_tran_db" not in values


def test_kick_missing_at_output(tmp_path):
    path = bench(tmp_path / "func.txt", dm_kick=0.5e-3)
    assert_fails(run("func", path, *OPTIONS), "kick did not reach the output")


def test_tone_part_too_short(tmp_path):
    path = bench(tmp_path / "func.txt", tone_start=81e-9)
    options = [81e-9 if value == TONE_START else value for value in OPTIONS]
    assert_fails(run("func", path, *options), "shorter than one")


def test_sample_rate_too_low_for_spur_range(tmp_path):
    path = bench(tmp_path / "func.txt")
    assert_fails(run("func", path, *OPTIONS, "--spur-to", 30e9), "too low for --spur-to")


@pytest.mark.parametrize("name, fragment", [
    ("absent.txt", "cannot read"),
    ("func_garbled.txt", "line 4 has 5 fields"),
    ("func_no_ivdd.txt", "no column 'i(vdd)'"),
])
def test_bad_inputs(name, fragment):
    assert_fails(run("func", CASES / name, *OPTIONS), fragment)


# the low-gain window after low_gain steps up

LOW_OPTIONS = OPTIONS + ["--tone-stop", END, "--low-gain-from", LOW_FROM]


def test_low_gain_window_after_the_high_gain_one(tmp_path):
    path = bench(tmp_path / "func.txt", low_gain_db=4.0)
    values = figures(run("func", path, *LOW_OPTIONS))
    assert values["gain_tran_db"] == pytest.approx(12.0, abs=0.001)
    assert values["gain_tran_low_db"] == pytest.approx(4.0, abs=0.001)
    assert values["gain_tran_step_db"] == pytest.approx(8.0, abs=0.002)
    assert values["worst_spur_low_dbc"] == pytest.approx(-45.0, abs=0.01)
    assert values["power_mw"] == pytest.approx(9.0, rel=1e-6)


def test_tone_stop_at_the_end_reads_as_before(tmp_path):
    path = bench(tmp_path / "func.txt")
    before = figures(run("func", path, *OPTIONS))
    after = figures(run("func", path, *OPTIONS, "--tone-stop", END))
    assert after == before


def test_high_gain_window_ignores_the_low_gain_part(tmp_path):
    # read to the record's end, the high-gain window would hold only low-gain tone
    path = bench(tmp_path / "func.txt", low_gain_db=4.0)
    assert figures(run("func", path, *OPTIONS))["gain_tran_db"] == pytest.approx(4.0, abs=0.001)
    assert figures(run("func", path, *LOW_OPTIONS))["gain_tran_db"] == pytest.approx(12.0, abs=0.001)


def test_low_gain_spur_suppresses_the_low_gain_reading_only(tmp_path):
    path = bench(tmp_path / "func.txt", low_gain_db=4.0, low_spur_dbc=-30.0)
    result = run("func", path, *LOW_OPTIONS)
    values = figures(result)
    assert values["gain_tran_db"] == pytest.approx(12.0, abs=0.001)
    assert "gain_tran_low_db" not in values and "gain_tran_step_db" not in values
    assert any("low-gain spur" in line for line in plain_lines(result))


@pytest.mark.parametrize("options, fragment", [
    (OPTIONS + ["--low-gain-from", LOW_FROM], "needs --tone-stop"),
    (OPTIONS + ["--tone-stop", END, "--low-gain-from", 150e-9], "must not be before --tone-stop"),
    (OPTIONS + ["--tone-stop", END, "--low-gain-from", 210e-9], "shorter than one"),
    (OPTIONS + ["--tone-stop", 180.01e-9, "--low-gain-from", LOW_FROM], "no sample of the record"),
])
def test_bad_low_gain_windows(tmp_path, options, fragment):
    path = bench(tmp_path / "func.txt", low_gain_db=4.0)
    assert_fails(run("func", path, *options), fragment)


def test_low_gain_window_on_a_record_without_it(tmp_path):
    path = bench(tmp_path / "func.txt")
    assert_fails(run("func", path, *OPTIONS, "--tone-stop", END, "--low-gain-from", END),
                 "shorter than one")


def test_slow_ringdown_suppresses_both_readings(tmp_path):
    path = bench(tmp_path / "func.txt", dm_decay=3e-9, low_gain_db=4.0)
    result = run("func", path, *LOW_OPTIONS)
    values = figures(result)
    assert "gain_tran_db" not in values and "gain_tran_low_db" not in values
    assert [line for line in plain_lines(result) if "dm ring-down" in line] != []
