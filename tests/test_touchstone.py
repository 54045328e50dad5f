import numpy as np
import pytest

from support import CASES

import touchstone
from wrdata import InputError


def series_resistor(resistance, reference, count):
    s11 = resistance / (resistance + 2 * reference)
    s21 = 2 * reference / (resistance + 2 * reference)
    return np.tile(np.array([[s11, s21], [s21, s11]], dtype=complex), (count, 1, 1))


def data_lines(path):
    return [line.split() for line in path.read_text().splitlines()
            if line.strip() and line.lstrip()[0] not in "!#"]


def noisy_two_port():
    """A series 20 ohm against 100 ohm with noise at 1.0, 1.5 and 2.0 GHz: R_n of 40, 35 and
    30 ohm, Y_opt of 1/200, 1/50 and 1/(100 + j100) S."""
    two_port = touchstone.network([1e9, 2e9, 3e9], series_resistor(20.0, 100.0, 3), 100.0)
    y_opt = np.array([1 / 200, 1 / 50, 1 / (100 + 100j)])
    touchstone.add_noise(two_port, [1e9, 1.5e9, 2e9], 10 ** (np.array([2.0, 1.9, 1.8]) / 10),
                         [40.0, 35.0, 30.0], y_opt)
    return two_port


# writing and reading back

def test_series_resistor_round_trip(tmp_path):
    two_port = touchstone.network([1e9, 2e9, 3e9], series_resistor(50.0, 50.0, 3), 50.0)
    touchstone.label(two_port, ("in", "out"), ["series 50 ohm"])
    path = tmp_path / "series.s2p"
    touchstone.write(two_port, path)
    assert "! series 50 ohm" in path.read_text().splitlines()
    found = touchstone.read(path)
    assert np.allclose(found.z0, 50.0)
    assert not found.noisy
    assert np.allclose(found.f, [1e9, 2e9, 3e9], rtol=1e-12)
    assert np.allclose(found.s[:, 0, 0], 1 / 3, atol=1e-12)
    assert np.allclose(found.s[:, 1, 0], 2 / 3, atol=1e-12)
    _, share = touchstone.read_back(path, two_port)
    assert share <= 1.0


def test_two_port_is_written_column_by_column(tmp_path):
    # an amplifier's S21 of 4 and S12 of 0.01 must land in the second and third pairs
    s = np.array([[[0.1, 0.01], [4.0, 0.2]]], dtype=complex)
    path = tmp_path / "amplifier.s2p"
    touchstone.write(touchstone.network([2e9], s, 50.0), path)
    assert [float(field) for field in data_lines(path)[0][1::2]] == [0.1, 4.0, 0.01, 0.2]
    found = touchstone.read(path)
    assert found.s[0, 1, 0] == pytest.approx(4.0)
    assert found.s[0, 0, 1] == pytest.approx(0.01)


def test_four_port_is_written_row_by_row(tmp_path):
    s = (np.arange(16).reshape(1, 4, 4) + 1) * (1 + 0.5j) / 100
    path = tmp_path / "four.s4p"
    touchstone.write(touchstone.network([1e9], s, 50.0), path)
    data = data_lines(path)
    assert len(data) == 4
    assert [float(field) for field in data[1][0::2]] == pytest.approx([0.05, 0.06, 0.07, 0.08])
    found = touchstone.read(path)
    assert np.allclose(found.s, s, rtol=1e-12)
    assert found.s[0, 2, 0] == pytest.approx(0.09 * (1 + 0.5j))


def test_noise_block_round_trip(tmp_path):
    two_port = noisy_two_port()
    path = tmp_path / "noisy.s2p"
    touchstone.write(two_port, path)

    # rows of frequency, NF_min, |Gamma_opt|, its angle and R_n over the 100 ohm of the option line
    noise = [[float(field) for field in row] for row in data_lines(path)[3:]]
    assert noise[0] == pytest.approx([1e9, 2.0, 1 / 3, 0.0, 0.4], abs=1e-6)
    assert noise[1][2:] == pytest.approx([1 / 3, 180.0, 0.35], abs=1e-4)
    assert noise[2][2] == pytest.approx(abs((100 + 100j - 100) / (100 + 100j + 100)), abs=1e-6)

    found, share = touchstone.read_back(path, two_port)
    assert share <= 1.0
    frequency, nfmin_db, gamma_opt, rn = touchstone.noise_parameters(found)
    assert np.allclose(frequency, [1e9, 1.5e9, 2e9])
    assert np.allclose(nfmin_db, [2.0, 1.9, 1.8], atol=1e-6)
    assert np.allclose(gamma_opt, [1 / 3, -1 / 3, 100j / (200 + 100j)], atol=1e-6)
    assert np.allclose(rn, [40.0, 35.0, 30.0], atol=1e-4)

    # NF from 100 ohm is F_min plus R_n / G_s |Y_s - Y_opt|^2
    _, nf_db = touchstone.noise_figure_db(found, 100.0)
    expected = 10 ** 0.2 + 40.0 * 100 * (1 / 100 - 1 / 200) ** 2
    assert nf_db[0] == pytest.approx(10 * np.log10(expected), abs=1e-5)


def test_reads_megahertz_magnitude_angle():
    found = touchstone.read(CASES / "touchstone_ma.s2p")
    assert np.allclose(found.f, [1e9, 2e9])
    assert np.allclose(found.z0, 50.0)
    assert found.s[0, 1, 0] == pytest.approx(2.0 * np.exp(1j * np.radians(45)))
    assert found.s[1, 0, 1] == pytest.approx(0.02 * np.exp(1j * np.radians(70)))
    frequency, nfmin_db, gamma_opt, rn = touchstone.noise_parameters(found)
    assert np.allclose(frequency, [1e9, 2e9])
    assert nfmin_db == pytest.approx([1.5, 1.8])
    # the file's R_n of 0.4 and 0.5 are against its 50 ohm
    assert rn == pytest.approx([20.0, 25.0])
    assert gamma_opt[1] == pytest.approx(0.3 * np.exp(1j * np.radians(60)))


@pytest.mark.parametrize("name, fragment", [
    ("touchstone_garbled.s2p", "cannot parse"),
    ("touchstone_short.s4p", "cannot parse"),
    ("touchstone_noise_short.s2p", "cannot parse"),
    ("touchstone_missing.s2p", "cannot read"),
])
def test_bad_files_fail(name, fragment):
    with pytest.raises(InputError, match=fragment):
        touchstone.read(CASES / name)


@pytest.mark.parametrize("old, new, fragment", [
    # R_n in ohm where Touchstone 1.1 wants it over the reference
    ("0.400000 \n", "40.000000 \n", "R_n"),
    # S21 of the first point one printed digit off
    ("9.090909090909e-01", "9.090909090919e-01", ": S reads back"),
    # Gamma_opt's angle off by a tenth of a degree
    (" 180.0000 ", " 179.9000 ", "Gamma_opt reads back"),
    ("2.000000 ", "2.000100 ", "NF_min reads back"),
])
def test_read_back_catches_a_changed_file(tmp_path, old, new, fragment):
    two_port = noisy_two_port()
    path = tmp_path / "noisy.s2p"
    touchstone.write(two_port, path)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(InputError, match=fragment):
        touchstone.read_back(path, two_port)


def test_read_back_catches_a_missing_noise_block_and_point(tmp_path):
    two_port = noisy_two_port()
    path = tmp_path / "noisy.s2p"
    touchstone.write(two_port, path)
    lines = path.read_text().splitlines()
    network_end = max(index for index, line in enumerate(lines) if line.startswith("3.0"))
    path.write_text("\n".join(lines[:network_end + 1]) + "\n")
    with pytest.raises(InputError, match="noise block is missing"):
        touchstone.read_back(path, two_port)
    path.write_text("\n".join(lines[:network_end]) + "\n")
    with pytest.raises(InputError, match="2 points"):
        touchstone.read_back(path, two_port)


def test_what_cannot_be_written_is_refused():
    four_port = touchstone.network([1e9, 2e9], np.zeros((2, 4, 4)), 50.0)
    with pytest.raises(InputError, match="two-port"):
        touchstone.add_noise(four_port, [1e9], [1.5], [10.0], [0.01])
    with pytest.raises(InputError, match="increasing"):
        touchstone.network([2e9, 1e9], np.zeros((2, 2, 2)), 50.0)
    with pytest.raises(InputError, match="not finite"):
        touchstone.network([1e9], np.full((1, 2, 2), np.nan), 50.0)
    with pytest.raises(InputError, match="4-port"):
        touchstone.label(four_port, ("in", "out"), [])
    two_port = touchstone.network([1e9, 2e9, 3e9], series_resistor(20.0, 100.0, 3), 100.0)
    # a noise block that starts at the last network frequency is not found by skrf's reader
    with pytest.raises(InputError, match="below its last"):
        touchstone.add_noise(two_port, [3e9], [1.5], [10.0], [0.01])
    with pytest.raises(InputError, match="positive"):
        touchstone.add_noise(two_port, [1e9], [1.5], [-10.0], [0.01])
    with pytest.raises(InputError, match="positive"):
        touchstone.add_noise(two_port, [1e9], [1.5], [10.0], [-0.01])


# mixed mode

def test_unequal_through_lines():
    # rfp to outp with gain 3, rfn to outn with gain 1, nothing back
    s = np.zeros((1, 4, 4), dtype=complex)
    s[0, 2, 0] = 3.0
    s[0, 3, 1] = 1.0
    mixed = touchstone.mixed_mode(touchstone.network([1e9], s, 50.0))
    assert mixed.s[0, 1, 0] == pytest.approx(2.0)   # Sdd21
    assert mixed.s[0, 3, 0] == pytest.approx(1.0)   # Scd21
    assert mixed.s[0, 1, 2] == pytest.approx(1.0)   # Sdc21
    assert mixed.s[0, 3, 2] == pytest.approx(2.0)   # Scc21
    assert mixed.s[0, 0, 1] == pytest.approx(0.0)
    assert np.allclose(mixed.z0, [100, 100, 25, 25])
    dd = touchstone.differential(touchstone.network([1e9], s, 50.0))
    assert dd.nports == 2 and np.allclose(dd.z0, 100.0)
    assert np.allclose(dd.s, mixed.s[:, :2, :2])

    # one pair swapped: the differential gain changes sign, the common-mode one does not, and
    # the conversion that starts or ends on the swapped pair's differential mode changes sign
    outputs = touchstone.mixed_mode(touchstone.network([1e9], s[:, [0, 1, 3, 2], :], 50.0))
    inputs = touchstone.mixed_mode(touchstone.network([1e9], s[:, :, [1, 0, 2, 3]], 50.0))
    for mixed in (outputs, inputs):
        assert mixed.s[0, 1, 0] == pytest.approx(-2.0)
        assert mixed.s[0, 3, 2] == pytest.approx(2.0)
    assert outputs.s[0, 1, 2] == pytest.approx(-1.0) and outputs.s[0, 3, 0] == pytest.approx(1.0)
    assert inputs.s[0, 1, 2] == pytest.approx(1.0) and inputs.s[0, 3, 0] == pytest.approx(-1.0)


def test_balanced_series_resistors():
    # 50 ohm from rfp to outp and from rfn to outn: 100 ohm against 100 ohm in the differential
    # mode and 25 ohm against 25 ohm in the common mode, so both modes see 1/3 and 2/3
    s = np.zeros((1, 4, 4), dtype=complex)
    for near, far in ((0, 2), (1, 3)):
        s[0, near, near] = s[0, far, far] = 1 / 3
        s[0, far, near] = s[0, near, far] = 2 / 3
    mixed = touchstone.mixed_mode(touchstone.network([1e9], s, 50.0))
    assert np.allclose(np.diag(mixed.s[0]), 1 / 3)
    assert mixed.s[0, 1, 0] == pytest.approx(2 / 3)
    assert mixed.s[0, 3, 2] == pytest.approx(2 / 3)
    assert np.allclose(mixed.s[0, :2, 2:], 0, atol=1e-12)


def test_a_two_port_has_no_mixed_mode():
    with pytest.raises(InputError, match="2-port"):
        touchstone.differential(touchstone.network([1e9], series_resistor(50.0, 50.0, 1), 50.0))


def test_open_voltage_gain():
    # 50 ohm in series, then 100 ohm across port 2: Z = [[150, 100], [100, 100]]
    z = np.array([[150.0, 100.0], [100.0, 100.0]])
    s = (z - 50 * np.eye(2)) @ np.linalg.inv(z + 50 * np.eye(2))
    gain = touchstone.open_voltage_gain(touchstone.network([1e9], s[None], 50.0))
    assert gain[0] == pytest.approx(2 / 3)
    assert touchstone.open_voltage_gain(
        touchstone.network([1e9], series_resistor(50.0, 50.0, 1), 50.0))[0] == pytest.approx(1.0)
