import math

import numpy as np
import pytest

from support import assert_fails, figures, run, write_wrdata

import fom
from wrdata import InputError

BOLTZMANN = 1.380649e-23
FREQUENCY = 25e6 * np.arange(1, 801)


@pytest.mark.parametrize("gain, nf_db, bandwidth, power, expected", [
    ((13.5, 16.5), (1.9, 2.6), 7.0, 10.8, 5.4),
    ((16.5, 13.5), (2.6, 1.9), 7.0, 10.8, 5.4),
    ((10.0, 13.0), (1.9, 2.6), 10.0, 7.4, 7.5),
    ((13.0, 10.0), (2.6, 1.9), 10.0, 7.4, 7.5),
])
def test_table_iii_rows(gain, nf_db, bandwidth, power, expected):
    # CG LNA-1 and CG LNA-2 of the paper's Table III, which prints one decimal
    assert round(fom.figure_of_merit(gain, nf_db, bandwidth, power), 1) == expected


def test_bad_arithmetic_inputs():
    with pytest.raises(InputError):
        fom.figure_of_merit((13.5, 16.5), (0.0, 0.0), 7.0, 10.8)
    with pytest.raises(InputError):
        fom.figure_of_merit((13.5, 16.5), (1.9, 2.6), 7.0, 0.0)


def trapezoid():
    """16.5 dB from 2 to 4 GHz, falling 3 dB to 1 and to 8 GHz, linear in log f."""
    decades = np.log10(FREQUENCY)
    rise = 16.5 - 3.0 * (np.log10(2e9) - decades) / np.log10(2)
    fall = 16.5 - 3.0 * (decades - np.log10(4e9)) / np.log10(2)
    return np.minimum(16.5, np.minimum(rise, fall))


def noise_db(mirror=False):
    """1.9 dB at 3 GHz rising to 2.6 dB at 8 GHz (or, mirrored, at 1 GHz); 6 dB outside 1-8 GHz."""
    distance = np.abs(FREQUENCY - 3e9) / 5e9 if not mirror else np.abs(FREQUENCY - 6e9) / 5e9
    inside = (FREQUENCY >= 1e9) & (FREQUENCY <= 8e9)
    return np.where(inside, 1.9 + 0.7 * distance, 6.0)


def files(folder, nf_db, rsource=50.0):
    ac = write_wrdata(folder / "wide.txt", "frequency", FREQUENCY, [("insertion", trapezoid())])
    hp2 = np.full(len(FREQUENCY), 0.3)
    hn2 = np.full(len(FREQUENCY), 0.2)
    ndut = 4 * BOLTZMANN * 290.0 * rsource * (hp2 + hn2) * (10 ** (nf_db / 10) - 1)
    noise = write_wrdata(folder / "noise.txt", "frequency", FREQUENCY,
                         [("ndut", ndut), ("hp2", hp2), ("hn2", hn2)])
    return ac, noise


def fom_run(ac, noise, *options):
    return run("fom", "--ac", ac, "--noise", noise, "--power-mw", 10.8, *options)


@pytest.mark.parametrize("mirror", [False, True])
def test_3db_band_reproduces_cg_lna_1(tmp_path, mirror):
    ac, noise = files(tmp_path, noise_db(mirror))
    values = figures(fom_run(ac, noise))
    assert values["bw3_low_hz"] == pytest.approx(1e9, rel=1e-6)
    assert values["bw3_high_hz"] == pytest.approx(8e9, rel=1e-6)
    assert values["bw3_gain_max_db"] == pytest.approx(16.5, abs=1e-6)
    assert values["bw3_gain_min_db"] == pytest.approx(13.5, abs=1e-6)
    assert values["bw3_nf_max_db"] == pytest.approx(2.6, abs=1e-6)
    assert values["bw3_nf_min_db"] == pytest.approx(1.9, abs=1e-6)
    assert values["bw3_fom"] == pytest.approx(5.37, abs=0.01)


def test_fixed_band(tmp_path):
    ac, noise = files(tmp_path, noise_db())
    values = figures(fom_run(ac, noise, "--band", 1e9, 2.5e9))
    gain_min = 13.5
    nf_max, nf_min = 1.9 + 0.7 * 2 / 5, 1.9 + 0.7 * 0.5 / 5
    expected = (10 ** ((16.5 + gain_min) / 40) * 1.5
                / ((10 ** ((nf_max + nf_min) / 20) - 1) * 10.8))
    assert values["band_gain_min_db"] == pytest.approx(gain_min, abs=1e-6)
    assert values["band_nf_max_db"] == pytest.approx(nf_max, abs=1e-6)
    assert values["band_nf_min_db"] == pytest.approx(nf_min, abs=1e-6)
    assert values["band_fom"] == pytest.approx(expected, rel=1e-6)
    assert values["bw3_fom"] == pytest.approx(5.37, abs=0.01)


def test_source_resistance(tmp_path):
    ac, noise = files(tmp_path, noise_db(), rsource=100.0)
    values = figures(fom_run(ac, noise, "--rsource", 100))
    assert values["bw3_nf_max_db"] == pytest.approx(2.6, abs=1e-6)
    values = figures(fom_run(ac, noise))
    expected = 10 * math.log10(1 + 2 * (10 ** 0.26 - 1))
    assert values["bw3_nf_max_db"] == pytest.approx(expected, abs=1e-6)


def test_band_outside_the_sweep_fails(tmp_path):
    ac, noise = files(tmp_path, noise_db())
    assert_fails(fom_run(ac, noise, "--band", 1e6, 2.5e9), "not inside")


def test_missing_and_garbled_input_fail(tmp_path):
    ac, noise = files(tmp_path, noise_db())
    hp2 = np.full(len(FREQUENCY), 0.3)
    short = write_wrdata(tmp_path / "short.txt", "frequency", FREQUENCY,
                         [("ndut", hp2), ("hp2", hp2)])
    assert_fails(fom_run(ac, short), "no column 'hn2'")
    assert_fails(fom_run(ac, noise, "--column", "gain"), "no column 'gain'")
    assert_fails(fom_run(tmp_path / "absent.txt", noise), "cannot read")
    lines = ac.read_text().splitlines()
    lines[3] = "1e8 abc"
    ac.write_text("\n".join(lines) + "\n")
    assert_fails(fom_run(ac, noise), "cannot parse")


def test_band_past_the_sweep_fails(tmp_path):
    ac, noise = files(tmp_path, noise_db())
    flat = write_wrdata(tmp_path / "flat.txt", "frequency", FREQUENCY,
                        [("insertion", np.full(len(FREQUENCY), 15.0))])
    assert_fails(fom_run(flat, noise), "3-dB band")


def test_bad_power_fails(tmp_path):
    ac, noise = files(tmp_path, noise_db())
    assert_fails(run("fom", "--ac", ac, "--noise", noise, "--power-mw", 0), "must be positive")
