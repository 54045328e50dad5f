import numpy as np
import pytest

from support import assert_fails, figures, run, write_wrdata

F1 = 2.40e9
F2 = 2.44e9
STEP = 2e-12


def two_tone(path, low, high, im2_dbc, floor=1e-9, duration=100e-9, seed=5, common_im2=0.05):
    time = np.arange(round(duration / STEP) + 1) * STEP
    tone = lambda frequency, amplitude, phase: amplitude * np.cos(2 * np.pi * frequency * time + phase)
    differential = (tone(F1, low, 0.2) + tone(F2, high, -0.7)
                    + tone(F2 - F1, min(low, high) * 10 ** (im2_dbc / 20), 1.1)
                    + tone(F1 + F2, 0.01, 0.0) + tone(2 * F1 - F2, 1e-4, 0.3) + 0.02)
    differential += floor * np.random.default_rng(seed).standard_normal(len(time))
    # a common-mode IM2 much larger than the differential one must not count
    common = 0.6 + tone(F2 - F1, common_im2, 0.0)
    return write_wrdata(path, "time", time, [("v(outp)", common + differential / 2),
                                             ("v(outn)", common - differential / 2)])


ARGUMENTS = ["--f1", F1, "--f2", F2, "--pin-dbm", -30, "--periods", 2]


@pytest.mark.parametrize("low, high", [(0.1, 0.05), (0.05, 0.1)])
def test_known_im2_against_the_weaker_tone(tmp_path, low, high):
    values = figures(run("ip2", two_tone(tmp_path / "ip2.txt", low, high, -70.0), *ARGUMENTS))
    assert values["im2_dbc"] == pytest.approx(-70.0, abs=0.01)
    assert values["iip2_dbm"] == pytest.approx(40.0, abs=0.01)


def test_no_second_order_product_at_either_output_fails(tmp_path):
    path = two_tone(tmp_path / "ip2.txt", 0.1, 0.1, -200.0, floor=1e-7, common_im2=0.0)
    assert_fails(run("ip2", path, *ARGUMENTS), "no second-order product")


def test_halves_that_cancel_give_the_floor_bound(tmp_path):
    # a bin of white noise of 1e-7 a sample is about 2e-7 / sqrt(25000) = 1.3e-9 (-178 dB),
    # so with the 20 dB margin the bound is near -30 + 178 - 20 - 20 = 108 dBm
    path = two_tone(tmp_path / "ip2.txt", 0.1, 0.1, -200.0, floor=1e-7)
    values = figures(run("ip2", path, *ARGUMENTS))
    assert values["im2_below_floor"] == 1
    assert "im2_over_floor_db" not in values
    assert 100 < values["iip2_dbm"] < 115


def test_im2_just_over_the_floor_needs_the_margin(tmp_path):
    # floor about 1e-7 / sqrt(count / 2) a bin; IM2 some 30 dB over it
    path = two_tone(tmp_path / "ip2.txt", 0.1, 0.1, -120.0, floor=1e-7)
    values = figures(run("ip2", path, *ARGUMENTS))
    assert 20 < values["im2_over_floor_db"] < 60
    assert values["im2_below_floor"] == 0
    assert values["iip2_dbm"] == pytest.approx(90.0, abs=0.5)
    bound = figures(run("ip2", path, *ARGUMENTS, "--floor-margin-db", 60))
    assert bound["im2_below_floor"] == 1
    assert bound["iip2_dbm"] < values["iip2_dbm"]


def test_missing_and_garbled_records_fail(tmp_path):
    path = two_tone(tmp_path / "ip2.txt", 0.1, 0.1, -70.0)
    assert_fails(run("ip2", tmp_path / "none.txt", *ARGUMENTS), "cannot read")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100] + [lines[100].replace("e", "q", 1)] + lines[101:]) + "\n")
    assert_fails(run("ip2", path, *ARGUMENTS), "cannot parse")
    write_wrdata(tmp_path / "one.txt", "time", np.arange(10) * STEP, [("v(outp)", np.zeros(10))])
    assert_fails(run("ip2", tmp_path / "one.txt", *ARGUMENTS), "no column 'v(outn)'")


def test_window_longer_than_the_record_fails(tmp_path):
    path = two_tone(tmp_path / "ip2.txt", 0.1, 0.1, -70.0, duration=40e-9)
    assert_fails(run("ip2", path, *ARGUMENTS), "does not fit")
