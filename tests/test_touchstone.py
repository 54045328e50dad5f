import numpy as np
import pytest

from support import CASES

import touchstone
from wrdata import InputError


def series_resistor(resistance, reference, count):
    s11 = resistance / (resistance + 2 * reference)
    s21 = 2 * reference / (resistance + 2 * reference)
    return np.tile(np.array([[s11, s21], [s21, s11]], dtype=complex), (count, 1, 1))


def test_series_resistor_round_trip(tmp_path):
    frequency = np.array([1e9, 2e9, 3e9])
    s = series_resistor(50.0, 50.0, 3)
    path = tmp_path / "series.s2p"
    touchstone.write(path, frequency, s, 50.0, comments=["series 50 ohm"])
    read_frequency, read_s, reference, noise = touchstone.read(path)
    assert reference == 50.0
    assert noise is None
    assert np.allclose(read_frequency, frequency, rtol=1e-12)
    assert np.allclose(read_s[:, 0, 0], 1 / 3, atol=1e-12)
    assert np.allclose(read_s[:, 1, 0], 2 / 3, atol=1e-12)


def test_two_port_is_written_column_by_column(tmp_path):
    # an amplifier's S21 of 4 and S12 of 0.01 must land in the second and third pairs
    s = np.array([[[0.1, 0.01], [4.0, 0.2]]], dtype=complex)
    path = tmp_path / "amplifier.s2p"
    touchstone.write(path, [2e9], s, 50.0)
    data = [line.split() for line in path.read_text().splitlines() if line[0] not in "!#"]
    assert [float(field) for field in data[0][1::2]] == [0.1, 4.0, 0.01, 0.2]
    _, read_s, _, _ = touchstone.read(path)
    assert read_s[0, 1, 0] == pytest.approx(4.0)
    assert read_s[0, 0, 1] == pytest.approx(0.01)


def test_four_port_is_written_row_by_row(tmp_path):
    s = (np.arange(16).reshape(1, 4, 4) + 1) * (1 + 0.5j) / 100
    path = tmp_path / "four.s4p"
    touchstone.write(path, [1e9], s, 50.0)
    data = [line.split() for line in path.read_text().splitlines() if line[0] not in "!#"]
    assert len(data) == 4
    assert [float(field) for field in data[1][0::2]] == pytest.approx([0.05, 0.06, 0.07, 0.08])
    _, read_s, _, _ = touchstone.read(path)
    assert np.allclose(read_s, s, rtol=1e-12)
    assert read_s[0, 2, 0] == pytest.approx(0.09 * (1 + 0.5j))


def test_noise_block_round_trip(tmp_path):
    frequency = np.array([1e9, 2e9, 3e9])
    noise_frequency = np.array([1e9, 1.5e9, 2e9])
    gamma = np.array([0.3 * np.exp(1j * 0.5), 0.25 * np.exp(-1j), -0.1])
    rn = np.array([40.0, 35.0, 30.0])
    path = tmp_path / "noisy.s2p"
    touchstone.write(path, frequency, series_resistor(20.0, 100.0, 3), 100.0,
                     noise=(noise_frequency, [2.0, 1.9, 1.8], gamma, rn))
    # R_n is written normalized to the file's reference: 40 ohm against 100 ohm is 0.4
    last = path.read_text().splitlines()
    assert last[-3].split()[-1] == "0.400000"
    read_frequency, _, _, noise = touchstone.read(path)
    assert len(read_frequency) == 3
    assert np.allclose(noise[0], noise_frequency)
    assert np.allclose(noise[1], [2.0, 1.9, 1.8])
    assert np.allclose(noise[2], gamma, atol=1e-6)
    assert np.allclose(noise[3], rn, rtol=1e-6)


def test_reads_megahertz_magnitude_angle():
    frequency, s, reference, noise = touchstone.read(CASES / "touchstone_ma.s2p")
    assert np.allclose(frequency, [1e9, 2e9])
    assert reference == 50.0
    assert s[0, 1, 0] == pytest.approx(2.0 * np.exp(1j * np.radians(45)))
    assert s[1, 0, 1] == pytest.approx(0.02 * np.exp(1j * np.radians(70)))
    assert noise[3] == pytest.approx([20.0, 25.0])
    assert noise[2][1] == pytest.approx(0.3 * np.exp(1j * np.radians(60)))


@pytest.mark.parametrize("name, fragment", [
    ("touchstone_garbled.s2p", "cannot parse"),
    ("touchstone_short.s4p", "ends inside"),
    ("touchstone_missing.s2p", "cannot read"),
])
def test_bad_files_fail(name, fragment):
    with pytest.raises(InputError, match=fragment):
        touchstone.read(CASES / name)


def test_writer_refuses_what_it_cannot_write(tmp_path):
    with pytest.raises(InputError, match="two-port"):
        touchstone.write(tmp_path / "x.s4p", [1e9], np.zeros((1, 4, 4)), 50.0,
                         noise=([1e9], [1.0], [0.1], [10.0]))
    with pytest.raises(InputError, match="increasing"):
        touchstone.write(tmp_path / "x.s2p", [2e9, 1e9], np.zeros((2, 2, 2)), 50.0)
    with pytest.raises(InputError, match="not finite"):
        touchstone.write(tmp_path / "x.s2p", [1e9], np.full((1, 2, 2), np.nan), 50.0)
