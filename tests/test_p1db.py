import math

import numpy as np
import pytest

from support import assert_fails, figures, run, write_wrdata

FREQUENCY = 2.0e9
STEP = 5e-12
RSOURCE = 100.0


def emf_peak(power_dbm, rsource=RSOURCE):
    return math.sqrt(8.0 * rsource * 1e-3 * 10 ** (power_dbm / 10))


def record(path, power_dbm, gain_db, duration=10e-9, junk_until=5e-9, dc=0.6):
    time = np.arange(round(duration / STEP) + 1) * STEP
    emf = emf_peak(power_dbm) * np.sin(2 * np.pi * FREQUENCY * time)
    # output lags, carries a third harmonic and some settling junk before the window
    output = 10 ** (gain_db / 20) * emf_peak(power_dbm) * np.sin(2 * np.pi * FREQUENCY * time - 1.2)
    output += 0.1 * output[0] + 0.01 * np.sin(6 * np.pi * FREQUENCY * time)
    output += np.where(time < junk_until, 0.2 * np.cos(2 * np.pi * FREQUENCY * time), 0.0)
    return write_wrdata(path, "time", time,
                        [("v(outp)", dc + output / 2), ("v(outn)", dc - output / 2),
                         ("v(srcp)", emf / 2), ("v(srcn)", -emf / 2)])


LEVELS = [(-30.0, 10.0), (-20.0, 10.0), (-10.0, 9.5), (-5.0, 8.5)]


def sweep(folder, levels=LEVELS):
    return [record(folder / f"p1db{index}.txt", power, gain)
            for index, (power, gain) in enumerate(levels, start=1)]


def p1db(files, *options):
    return run("p1db", *files, "--freq", FREQUENCY, "--periods", 10, *options)


def test_known_compression_point(tmp_path):
    values = figures(p1db(sweep(tmp_path)))
    assert values["gain_emf_small_db"] == pytest.approx(10.0, abs=0.01)
    # 9.0 dB lies halfway between -10 dBm (9.5 dB) and -5 dBm (8.5 dB)
    assert values["ip1db_dbm"] == pytest.approx(-7.5, abs=0.02)
    assert values["pin_max_dbm"] == pytest.approx(-5.0, abs=0.01)
    assert values["compression_max_db"] == pytest.approx(1.5, abs=0.01)


def test_files_in_either_order(tmp_path):
    files = sweep(tmp_path)
    forward = figures(p1db(files))
    backward = figures(p1db(files[::-1]))
    assert forward == backward


def test_source_resistance_moves_the_power(tmp_path):
    # the same EMF is 3 dB less power from twice the resistance
    values = figures(p1db(sweep(tmp_path), "--rsource", 200))
    assert values["ip1db_dbm"] == pytest.approx(-7.5 - 10 * math.log10(2), abs=0.02)


def test_other_compression(tmp_path):
    values = figures(p1db(sweep(tmp_path), "--compression", 0.25))
    assert values["ip1db_dbm"] == pytest.approx(-15.0, abs=0.02)


def test_not_compressed_fails(tmp_path):
    files = sweep(tmp_path, [(-30.0, 10.0), (-20.0, 9.9), (-10.0, 9.4)])
    assert_fails(p1db(files), "falls by 0.60 dB only")


def test_same_level_twice_fails(tmp_path):
    files = sweep(tmp_path, [(-30.0, 10.0), (-10.0, 9.5), (-10.0, 9.5), (-5.0, 8.5)])
    assert_fails(p1db(files), "same input power")


def test_one_level_fails(tmp_path):
    assert_fails(p1db(sweep(tmp_path, [(-30.0, 10.0)])), "at least two")


def test_missing_column_fails(tmp_path):
    time = np.arange(2001) * STEP
    path = write_wrdata(tmp_path / "short.txt", "time", time,
                        [("v(outp)", time), ("v(outn)", time), ("v(srcp)", time)])
    assert_fails(p1db([path, *sweep(tmp_path)[1:]]), "no column 'v(srcn)'")


def test_garbled_and_missing_files_fail(tmp_path):
    files = sweep(tmp_path)
    text = files[1].read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    files[1].write_text("\n".join(text) + "\n")
    assert_fails(p1db(files), "cannot parse")
    assert_fails(p1db([tmp_path / "absent.txt", *files[2:]]), "cannot read")


def test_window_longer_than_record_fails(tmp_path):
    values = p1db(sweep(tmp_path)[:2], "--periods", 30)
    assert_fails(values, "does not fit")
