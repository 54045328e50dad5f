import numpy as np
import pytest

from support import CASES  # noqa: F401 (puts measure/ on the path)

import nport
from wrdata import InputError


def series_resistor_ports(resistance, reference):
    """Port voltages and currents of a series resistor, each port driven in turn by a 2 V EMF
    behind the reference while the other is terminated in it."""
    current = 2.0 / (resistance + 2 * reference)
    near = 2.0 - reference * current
    far = reference * current
    voltage = np.array([[[near, far], [far, near]]], dtype=complex)
    into = np.array([[[current, -current], [-current, current]]], dtype=complex)
    return voltage, into


def test_series_resistor_from_port_runs():
    voltage, current = series_resistor_ports(50.0, 50.0)
    s = nport.s_from_ports(voltage, current, 50.0)
    assert s[0, 0, 0] == pytest.approx(1 / 3)
    assert s[0, 1, 0] == pytest.approx(2 / 3)
    assert s[0, 0, 1] == pytest.approx(2 / 3)
    # the same runs read against 100 ohm are another network
    assert nport.s_from_ports(voltage, current, 100.0)[0, 1, 0] != pytest.approx(2 / 3, rel=0.1)


def test_ports_from_any_independent_excitations():
    generator = np.random.default_rng(3)
    s = generator.normal(size=(2, 4, 4)) + 1j * generator.normal(size=(2, 4, 4))
    incident = generator.normal(size=(2, 4, 4)) + 1j * generator.normal(size=(2, 4, 4))
    reflected = s @ incident
    voltage = (incident + reflected) * np.sqrt(50.0)
    current = (incident - reflected) / np.sqrt(50.0)
    assert np.allclose(nport.s_from_ports(voltage, current, 50.0), s)


def test_dependent_or_misshapen_excitations_fail():
    voltage = np.ones((1, 2, 2), dtype=complex)
    with pytest.raises(InputError, match="independent"):
        nport.s_from_ports(voltage, np.zeros((1, 2, 2)), 50.0)
    with pytest.raises(InputError, match=r"are not \(f, n, n\)"):
        nport.s_from_ports(np.ones((1, 2, 3)), np.ones((1, 2, 3)), 50.0)


def test_series_resistor_driven_from_a_source():
    # 2 V EMF behind 50 ohm into 50 ohm in series, port 2 open and then matched
    voltage, current = series_resistor_ports(50.0, 50.0)
    s = nport.s_from_ports(voltage, current, 50.0)
    incident = [2.0 / (2 * np.sqrt(50.0)), 0.0]
    voltage, current = nport.terminated(s, [0.0, 1.0], incident, 50.0)
    assert voltage[0] == pytest.approx([2.0, 2.0])
    assert current[0] == pytest.approx([0.0, 0.0], abs=1e-12)
    voltage, current = nport.terminated(s, [0.0, 0.0], incident, 50.0)
    assert voltage[0] == pytest.approx([4 / 3, 2 / 3])
    assert current[0] == pytest.approx([2 / 150, -2 / 150])
