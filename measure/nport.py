"""S-parameters from port voltages and currents, and the port quantities of a terminated network."""

import numpy as np

from wrdata import InputError


# skrf starts from S, Z or Y and not from the runs of a port setup, so S is found here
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


def db(ratio):
    return 20.0 * np.log10(np.abs(ratio))
