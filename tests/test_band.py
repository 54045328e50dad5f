import math

import numpy as np
import pytest

from support import assert_fails, figures, run, write_wrdata

FREQUENCY = np.logspace(8, 10, 201)
# centres on grid points, so the peak is a sample
CENTRE = 10 ** 9.3


def triangle(peak_db, centre=CENTRE, slope=10.0):
    """Piecewise linear in log f, so the crossings are exact: peak - slope*|log10(f/centre)|."""
    return peak_db - slope * np.abs(np.log10(FREQUENCY / centre))


def sweep(path, **columns):
    return write_wrdata(path, "frequency", FREQUENCY, list(columns.items()))


def band(path, *options):
    return run("band", path, *options)


def test_known_3db_band(tmp_path):
    path = sweep(tmp_path / "wide.txt", gain=triangle(17.0))
    values = figures(band(path, "--column", "gain", "--name", "g", "--drop", 3))
    assert values["g_peak_db"] == pytest.approx(17.0, abs=1e-9)
    assert values["g_peak_hz"] == pytest.approx(CENTRE, rel=1e-7)
    assert values["g_low_hz"] == pytest.approx(CENTRE * 10 ** -0.3, rel=1e-6)
    assert values["g_high_hz"] == pytest.approx(CENTRE * 10 ** 0.3, rel=1e-6)


def test_known_s11_band(tmp_path):
    path = sweep(tmp_path / "wide.txt", s11=-triangle(16.0))
    values = figures(band(path, "--column", "s11", "--name", "m", "--below", -10))
    assert values["m_least_db"] == pytest.approx(-16.0, abs=1e-9)
    assert values["m_low_hz"] == pytest.approx(CENTRE * 10 ** -0.6, rel=1e-6)
    assert values["m_high_hz"] == pytest.approx(CENTRE * 10 ** 0.6, rel=1e-6)


@pytest.mark.parametrize("first, second, centre", [(17.0, 15.0, 1e9), (15.0, 17.0, 10 ** 9.6)])
def test_band_around_the_higher_peak_in_either_order(tmp_path, first, second, centre):
    gain = np.maximum(triangle(first, 1e9, 40.0), triangle(second, 10 ** 9.6, 40.0))
    path = sweep(tmp_path / "wide.txt", gain=gain)
    values = figures(band(path, "--column", "gain", "--name", "g", "--drop", 1))
    assert values["g_peak_hz"] == pytest.approx(centre, rel=1e-7)
    assert values["g_low_hz"] == pytest.approx(centre * 10 ** -0.025, rel=1e-6)
    assert values["g_high_hz"] == pytest.approx(centre * 10 ** 0.025, rel=1e-6)


def test_band_past_the_sweep_fails(tmp_path):
    path = sweep(tmp_path / "wide.txt", gain=triangle(17.0, slope=1.0))
    assert_fails(band(path, "--column", "gain", "--name", "g", "--drop", 3),
                 "does not cross")


def test_level_never_reached_fails(tmp_path):
    path = sweep(tmp_path / "wide.txt", s11=-triangle(8.0))
    assert_fails(band(path, "--column", "s11", "--name", "m", "--below", -10), "never reaches")


def test_missing_and_garbled_input_fail(tmp_path):
    path = sweep(tmp_path / "wide.txt", gain=triangle(17.0))
    assert_fails(band(path, "--column", "s11", "--name", "m", "--below", -10), "no column 's11'")
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "q", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(band(path, "--column", "gain", "--name", "g", "--drop", 3), "cannot parse")
    assert_fails(band(tmp_path / "absent.txt", "--column", "gain", "--name", "g", "--drop", 3),
                 "cannot read")


def test_complex_column_fails(tmp_path):
    path = sweep(tmp_path / "wide.txt", gain=triangle(17.0) + 1j)
    assert_fails(band(path, "--column", "gain", "--name", "g", "--drop", 3), "complex")
