"""S-parameters from port voltages and currents, mixed-mode conversion and two-port figures."""

import numpy as np

from wrdata import InputError

# single-ended ports 1, 2 are the input pair and 3, 4 the output pair; mixed-mode order D1 D2 C1 C2
MIXED = np.array([[1, -1, 0, 0],
                  [0, 0, 1, -1],
                  [1, 1, 0, 0],
                  [0, 0, 1, 1]]) / np.sqrt(2.0)


def s_from_ports(voltage, current, reference):
    """S (f, n, n) from port voltages and currents into the ports (f, port, excitation) measured
    in n independent excitations, each port against the same real reference."""
    voltage = np.asarray(voltage, dtype=complex)
    current = np.asarray(current, dtype=complex)
    if voltage.shape != current.shape or voltage.ndim != 3 or voltage.shape[1] != voltage.shape[2]:
        raise InputError(f"voltages {voltage.shape} and currents {current.shape} are not (f, n, n)")
    incident = voltage + reference * current
    reflected = voltage - reference * current
    if np.any(np.abs(np.linalg.det(incident)) < 1e-300):
        raise InputError("the excitations are not independent")
    # S a = b for every excitation, so S = B A^-1, solved as A^T S^T = B^T
    return np.transpose(np.linalg.solve(np.transpose(incident, (0, 2, 1)),
                                        np.transpose(reflected, (0, 2, 1))), (0, 2, 1))


def mixed_mode(s):
    """Mixed-mode S (f, 4, 4) in the order D1 D2 C1 C2 of a single-ended four-port whose
    differential port 1 is ports 1 (+), 2 (-) and port 2 is ports 3 (+), 4 (-)."""
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (4, 4):
        raise InputError(f"S has shape {s.shape}, expected (f, 4, 4)")
    return MIXED @ s @ MIXED.T


def differential(s):
    """The differential two-port S_dd (f, 2, 2) of a single-ended four-port."""
    return mixed_mode(s)[:, :2, :2]


def terminated(s, gamma, incident, reference):
    """Port voltages and currents (f, n) of a network whose ports end in reflections gamma (n) and
    whose sources, matched to the reference, send in the waves incident (n)."""
    s = np.asarray(s, dtype=complex)
    gamma = np.asarray(gamma, dtype=complex)
    incident = np.asarray(incident, dtype=complex)
    # b = S (incident + gamma b)
    reflected = np.linalg.solve(np.eye(s.shape[1]) - s * gamma, (s @ incident)[..., None])[..., 0]
    forward = incident + gamma * reflected
    root = np.sqrt(reference)
    return root * (forward + reflected), (forward - reflected) / root


def input_reflection(s, gamma_load):
    """Reflection at port 1 of a two-port loaded by gamma_load at port 2."""
    s11, s21, s12, s22 = s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1]
    return s11 + s21 * s12 * gamma_load / (1.0 - s22 * gamma_load)


def voltage_gain(s, gamma_load):
    """V2 / V1 of a two-port driven at port 1 and loaded by gamma_load at port 2."""
    s21, s22 = s[:, 1, 0], s[:, 1, 1]
    gamma_in = input_reflection(s, gamma_load)
    return s21 * (1.0 + gamma_load) / ((1.0 - s22 * gamma_load) * (1.0 + gamma_in))


def gamma_from_admittance(admittance, reference):
    return (1.0 - admittance * reference) / (1.0 + admittance * reference)


def db(ratio):
    return 20.0 * np.log10(np.abs(ratio))
