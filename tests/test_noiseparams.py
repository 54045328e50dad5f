import numpy as np
import pytest
import skrf
from skrf.circuit import Circuit

from support import CASES  # noqa: F401 (puts measure/ on the path)

import noiseparams
from wrdata import InputError

# An L-section at 290 K: series R1 + jX1 from the source, then R2 across the output. Its noise
# factor from the thermal noise of R1 and R2 at the open output is
# F = 1 + (R1 + |Z_s + R1 + jX1|^2 / R2) / R_s.
R1, X1, R2 = 40.0, 30.0, 1000.0
# R_n is F G_s for a source that shorts the input
RN = R1 + (R1 ** 2 + X1 ** 2) / R2
R_OPT = np.sqrt(R1 * (R1 + R2))
F_MIN = 1 + 2 * R1 / R2 + 2 * R_OPT / R2
# the optimum source cancels the series reactance
Z_OPT = R_OPT - 1j * X1


def l_section_factor(impedance):
    return 1 + (R1 + np.abs(impedance + R1 + 1j * X1) ** 2 / R2) / impedance.real


SOURCES = np.array([100, 50, 200, 100 + 60j, 100 - 60j, 50 + 30j, 200 - 100j])


def test_l_section_noise_parameters():
    f_min, rn, y_opt, residual = noiseparams.fit(1 / SOURCES, l_section_factor(SOURCES))
    assert f_min == pytest.approx(F_MIN, rel=1e-9)
    assert rn == pytest.approx(RN, rel=1e-9)
    assert 1 / y_opt == pytest.approx(Z_OPT, rel=1e-9)
    assert residual < 1e-12
    assert noiseparams.factor_at(1 / 100, f_min, rn, y_opt) == pytest.approx(
        l_section_factor(np.array([100.0]))[0], rel=1e-9)


def test_l_section_against_skrf_at_290_kelvin():
    # skrf gives a passive network without noise data the noise of its temperature (Bosma)
    frequency = skrf.Frequency.from_f([2e9], unit="hz")
    chain = np.array([[[1, R1 + 1j * X1], [0, 1]]]) @ np.array([[[1, 0], [1 / R2, 1]]])
    section = skrf.Network(frequency=frequency, s=skrf.network.a2s(chain, 50.0), z0=50.0,
                           name="section")
    ports = [Circuit.Port(frequency, f"port{index}", z0=50.0) for index in (1, 2)]
    circuit = Circuit([[(ports[0], 0), (section, 0)], [(section, 1), (ports[1], 0)]],
                      temperature=290.0)
    noisy = circuit.network

    f_min, rn, y_opt, _ = noiseparams.fit(1 / SOURCES, l_section_factor(SOURCES))
    assert f_min == pytest.approx(noisy.nfmin[0], rel=1e-9)
    assert rn == pytest.approx(noisy.rn[0], rel=1e-9)
    assert y_opt == pytest.approx(noisy.y_opt[0], rel=1e-9)


def test_order_of_the_sources_does_not_matter():
    order = [6, 3, 0, 5, 1, 4, 2]
    forward = noiseparams.fit(1 / SOURCES, l_section_factor(SOURCES))
    shuffled = noiseparams.fit(1 / SOURCES[order], l_section_factor(SOURCES[order]))
    assert np.allclose(forward[:3], shuffled[:3], rtol=1e-9)


def test_noise_power_doubled_is_not_the_same_network():
    excess = l_section_factor(SOURCES) - 1
    f_min, rn, _, _ = noiseparams.fit(1 / SOURCES, 1 + 2 * excess)
    assert rn == pytest.approx(2 * RN, rel=1e-9)
    assert f_min - 1 == pytest.approx(2 * (F_MIN - 1), rel=1e-9)


def test_reactance_of_the_other_sign_is_caught():
    conjugate = np.conj(SOURCES)
    _, _, y_opt, _ = noiseparams.fit(1 / conjugate, l_section_factor(SOURCES))
    assert (1 / y_opt).imag == pytest.approx(X1, rel=1e-9)


@pytest.mark.parametrize("admittances, factors, fragment", [
    (1 / SOURCES[:3], l_section_factor(SOURCES[:3]), "at least 4"),
    (np.full(5, 0.01 + 0j), np.full(5, 2.0), "do not fix"),
    (1 / SOURCES, np.full(7, 0.5), "below 1"),
    (-1 / SOURCES, l_section_factor(SOURCES), "conductance"),
    (1 / SOURCES, np.full(7, np.nan), "not finite"),
])
def test_bad_data_fail(admittances, factors, fragment):
    with pytest.raises(InputError, match=fragment):
        noiseparams.fit(admittances, factors)
