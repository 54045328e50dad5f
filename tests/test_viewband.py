import math

import numpy as np
import pytest

from support import write_wrdata

import viewband
from wrdata import InputError

BOLTZMANN = 1.380649e-23
FREQUENCY = np.linspace(1.0e9, 2.5e9, 31)


def ramp(start, end, frequency=FREQUENCY):
    """Straight line in frequency from start at 1 GHz to end at 2.5 GHz."""
    return start + (end - start) * (frequency - 1.0e9) / 1.5e9


def write_view(folder, gain_db, nf_db, frequency=FREQUENCY, noise_frequency=None):
    """check_ac.txt and check_noise.txt as model_ac.sp writes them, for a known gain and NF."""
    folder.mkdir(exist_ok=True)
    noise_frequency = frequency if noise_frequency is None else noise_frequency
    write_wrdata(folder / "check_ac.txt", "frequency", frequency,
                 [("gain", gain_db), ("s11", np.full(len(frequency), -12.0))])
    hp2 = np.full(len(noise_frequency), 60.0)
    hn2 = np.full(len(noise_frequency), 20.0)
    factor = 10 ** (np.asarray(nf_db) / 10)
    ndut = 4 * BOLTZMANN * 290.0 * 50.0 * (hp2 + hn2) * (factor - 1)
    write_wrdata(folder / "check_noise.txt", "frequency", noise_frequency,
                 [("ndut", ndut), ("hp2", hp2), ("hn2", hn2)])
    return folder


def views(tmp_path, model, transistors):
    return write_view(tmp_path / "model", *model), write_view(tmp_path / "transistors", *transistors)


@pytest.mark.parametrize("swap", [False, True])
def test_known_largest_difference_in_both_orders(tmp_path, swap):
    # gain apart by +0.2 dB at 1 GHz and -0.35 dB at 2.5 GHz; NF by -0.12 at 1 GHz, +0.05 at 2.5 GHz
    first = (ramp(18.0, 19.5), ramp(2.50, 2.00))
    second = (ramp(17.8, 19.85), ramp(2.62, 1.95))
    if swap:
        first, second = second, first
    figures = viewband.band_errors(*views(tmp_path, first, second))
    assert figures["band_gain_error_db"] == pytest.approx(0.35, abs=1e-9)
    assert figures["band_gain_error_hz"] == pytest.approx(2.5e9)
    assert figures["band_nf_error_db"] == pytest.approx(0.12, abs=1e-9)
    assert figures["band_nf_error_hz"] == pytest.approx(1.0e9)


def test_worst_inside_the_band(tmp_path):
    # a bump of 0.25 dB at 1.6 GHz on the model's gain, a dip of 0.1 dB at 2.2 GHz on its NF
    bump = 0.25 * np.exp(-(((FREQUENCY - 1.6e9) / 0.1e9) ** 2))
    dip = 0.1 * np.exp(-(((FREQUENCY - 2.2e9) / 0.1e9) ** 2))
    flat = (np.full(31, 18.0), np.full(31, 2.2))
    figures = viewband.band_errors(*views(tmp_path, (flat[0] + bump, flat[1] - dip), flat))
    assert figures["band_gain_error_db"] == pytest.approx(0.25, abs=1e-9)
    assert figures["band_gain_error_hz"] == pytest.approx(1.6e9)
    assert figures["band_nf_error_db"] == pytest.approx(0.1, abs=1e-9)
    assert figures["band_nf_error_hz"] == pytest.approx(2.2e9)


def test_nf_is_compared_in_db(tmp_path):
    # noise factors 2 and 4 are 3.01 dB apart, not 2 or 6.02
    figures = viewband.band_errors(*views(tmp_path, (np.full(31, 18.0), np.full(31, 10 * math.log10(2))),
                                          (np.full(31, 18.0), np.full(31, 10 * math.log10(4)))))
    assert figures["band_nf_error_db"] == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert figures["band_gain_error_db"] == pytest.approx(0.0, abs=1e-12)


def test_points_outside_the_band_are_left_out(tmp_path):
    frequency = np.linspace(0.5e9, 3.0e9, 51)
    gain = 18.0 + 2.0 * ((frequency < 1.0e9) | (frequency > 2.5e9)) + 0.1 * (frequency == 2.0e9)
    model = write_view(tmp_path / "model", gain, np.full(51, 2.0), frequency)
    transistors = write_view(tmp_path / "transistors", np.full(51, 18.0), np.full(51, 2.0), frequency)
    figures = viewband.band_errors(model, transistors)
    assert figures["band_gain_error_db"] == pytest.approx(0.1, abs=1e-9)


def test_mismatched_grids_fail(tmp_path):
    model = write_view(tmp_path / "model", ramp(18.0, 19.5), ramp(2.5, 2.0))
    coarse = np.linspace(1.0e9, 2.5e9, 16)
    transistors = write_view(tmp_path / "transistors", ramp(18.0, 19.5, coarse), ramp(2.5, 2.0, coarse), coarse)
    with pytest.raises(InputError, match="grids differ"):
        viewband.band_errors(model, transistors)
    shifted = FREQUENCY + 10e6
    write_view(tmp_path / "transistors", ramp(18.0, 19.5), ramp(2.5, 2.0), shifted)
    with pytest.raises(InputError, match="grids differ"):
        viewband.band_errors(model, transistors)


def test_a_sweep_short_of_the_band_fails(tmp_path):
    short = np.linspace(1.0e9, 2.4e9, 29)
    model, transistors = [write_view(tmp_path / name, ramp(18.0, 19.5, short), ramp(2.5, 2.0, short), short)
                          for name in ("model", "transistors")]
    with pytest.raises(InputError, match="band edges"):
        viewband.band_errors(model, transistors)


def test_noise_grid_apart_from_the_gain_grid_fails(tmp_path):
    model = write_view(tmp_path / "model", ramp(18.0, 19.5), ramp(2.5, 2.0))
    coarse = np.linspace(1.0e9, 2.5e9, 16)
    transistors = write_view(tmp_path / "transistors", ramp(18.0, 19.5), ramp(2.5, 2.0, coarse),
                             noise_frequency=coarse)
    with pytest.raises(InputError, match="nf of .* grids differ"):
        viewband.band_errors(model, transistors)


def test_missing_column_file_and_garbled_line_fail(tmp_path):
    model, transistors = views(tmp_path, (ramp(18.0, 19.5), ramp(2.5, 2.0)), (ramp(18.0, 19.5), ramp(2.5, 2.0)))
    path = transistors / "check_ac.txt"
    text = path.read_text()
    path.write_text(text.replace("gain", "gian", 1))
    with pytest.raises(InputError, match="no column 'gain'"):
        viewband.band_errors(model, transistors)

    path.write_text(text)
    noise = model / "check_noise.txt"
    lines = noise.read_text().splitlines()
    lines[4] = lines[4].replace("e", "q", 1)
    noise.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError, match="cannot parse"):
        viewband.band_errors(model, transistors)

    noise.unlink()
    with pytest.raises(InputError, match="cannot read"):
        viewband.band_errors(model, transistors)
