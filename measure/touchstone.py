"""The IP's networks in scikit-rf: mixed mode, noise, Touchstone files and their read-back."""

import math

import numpy as np
import skrf
from skrf.io.touchstone import Touchstone

from wrdata import InputError

# the single-ended pairs (1, 2) and (3, 4) against 50 ohm each
DIFFERENTIAL_Z0 = 100.0
COMMON_Z0 = 25.0

# printed digits of the files
S_DIGITS = 12
DIGITS = {"format_spec_freq": "{:.12e}", "format_spec_A": f"{{: .{S_DIGITS}e}}",
          "format_spec_B": f"{{: .{S_DIGITS}e}}", "format_spec_nf_freq": "{:.12e}",
          "format_spec_nf_min": "{:.6f}", "format_spec_g_opt_mag": "{:.6f}",
          "format_spec_g_opt_phase": "{:.4f}", "format_spec_rn": "{:.6f}"}

# read-back limits: half a unit in the last printed digit, and room for float rounding
NF_STEP = 5e-7
GAMMA_STEP = 5e-7
ANGLE_STEP = math.radians(5e-5)
RN_STEP = 5e-7
S_ROOM = 4 * np.finfo(float).eps
NOISE_ROOM = 1e-12


def network(frequency, s, reference):
    """An skrf.Network of S (frequency, port, port) against one real reference at every port."""
    frequency = np.asarray(frequency, dtype=float)
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1] != s.shape[2] or s.shape[0] != len(frequency):
        raise InputError(f"S has shape {s.shape}, expected ({len(frequency)}, n, n)")
    if len(frequency) == 0 or not np.all(np.diff(frequency) > 0):
        raise InputError("frequencies must be present and strictly increasing")
    if not reference > 0:
        raise InputError("reference resistance must be positive")
    if not np.all(np.isfinite(s)):
        raise InputError("S holds a value that is not finite")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=reference)


def label(any_port, port_names, comments):
    """Port names and comment lines for the file's head."""
    if len(port_names) != any_port.nports:
        raise InputError(f"{len(port_names)} port names for a {any_port.nports}-port")
    any_port.port_names = list(port_names)
    any_port.comments = "\n".join(f" {line}" for line in comments)


def mixed_mode(four_port):
    """Mixed-mode four-port in skrf's order D1 D2 C1 C2. Differential port 1 is single-ended
    ports 1 (+) and 2 (-), differential port 2 is ports 3 (+) and 4 (-)."""
    if four_port.nports != 4:
        raise InputError(f"a {four_port.nports}-port has no mixed-mode four-port")
    result = four_port.copy()
    result.se2gmm(p=2, z0_mm=np.array([DIFFERENTIAL_Z0, DIFFERENTIAL_Z0, COMMON_Z0, COMMON_Z0]))
    return result


def differential(four_port):
    """The differential two-port S_dd of a single-ended four-port, against 100 ohm."""
    result = mixed_mode(four_port).subnetwork([0, 1])
    result.port_names = None
    return result


def open_voltage_gain(two_port):
    """V2 / V1 with port 2 open, which is 1 / A of the chain matrix."""
    return 1.0 / two_port.a[:, 0, 0]


def add_noise(two_port, frequency, f_min, rn, y_opt):
    """Give a two-port its noise parameters: F_min (linear), R_n (ohm) and Y_opt (S), one of each
    a frequency."""
    frequency = np.asarray(frequency, dtype=float)
    f_min, rn = np.asarray(f_min, dtype=float), np.asarray(rn, dtype=float)
    y_opt = np.asarray(y_opt, dtype=complex)
    if two_port.nports != 2:
        raise InputError("noise parameters belong to a two-port only")
    if len(frequency) == 0 or not np.all(np.diff(frequency) > 0):
        raise InputError("noise frequencies must be present and strictly increasing")
    if not f_min.shape == rn.shape == y_opt.shape == frequency.shape:
        raise InputError("one F_min, R_n and Y_opt a noise frequency is needed")
    # Version 1 files mark the noise block by the frequency falling back, and skrf reads the
    # noise at the network's frequencies, so the noise must lie strictly inside the network data.
    if frequency[0] < two_port.f[0] or frequency[-1] >= two_port.f[-1]:
        raise InputError("noise frequencies must lie within the network's and below its last one")
    for values in (f_min, rn, y_opt):
        if not np.all(np.isfinite(values)):
            raise InputError("a noise parameter is not finite")
    if np.any(f_min < 1.0) or np.any(rn <= 0) or np.any(y_opt.real <= 0):
        raise InputError("F_min must be at least 1, and R_n and G_opt positive")

    reference = two_port.z0[0, 0].real
    gamma_opt = skrf.network.y2s(y_opt.reshape(-1, 1, 1), reference)[:, 0, 0]
    two_port.set_noise_a(skrf.Frequency.from_f(frequency, unit="hz"),
                         nfmin_db=10.0 * np.log10(f_min), gamma_opt=gamma_opt, rn=rn)


def noise_parameters(two_port):
    """(frequency, NF_min in dB, Gamma_opt, R_n in ohm) at the two-port's noise frequencies."""
    at = _at_noise_frequencies(two_port)
    return at.f, at.nfmin_db, at.g_opt, at.rn


def noise_figure_db(two_port, impedance):
    """(frequency, NF in dB) from a source of the given impedance, at the noise frequencies."""
    at = _at_noise_frequencies(two_port)
    return at.f, 10.0 * np.log10(at.nf(impedance))


def _at_noise_frequencies(two_port):
    if not two_port.noisy:
        raise InputError("the network has no noise parameters")
    # skrf evaluates noise at the network's frequencies, so resample onto the noise ones
    at = two_port.copy()
    at.resample(two_port.noise_freq)
    return at


def write(any_port, path):
    any_port.write_touchstone(str(path), **DIGITS)


def read(path):
    try:
        return skrf.Network(str(path))
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})") from None
    except (ValueError, IndexError) as error:
        raise InputError(f"{path}: skrf cannot parse it ({error})") from None


def read_back(path, written):
    """Read a file with skrf and compare it with the network that was written. Returns the
    network read and its largest difference as a share of the file's rounding, and fails beyond
    that rounding."""
    found = read(path)
    if found.nports != written.nports or len(found.f) != len(written.f):
        raise InputError(f"{path}: reads back as {found.nports} ports at {len(found.f)} points")
    if not np.allclose(found.f, written.f, rtol=1e-12, atol=0):
        raise InputError(f"{path}: frequencies differ from those written")
    if not np.allclose(found.z0, written.z0, rtol=1e-12, atol=0):
        raise InputError(f"{path}: reference impedance differs from the one written")
    parts, read_parts = (np.stack([s.real, s.imag]) for s in (written.s, found.s))
    shares = {"S": _share(read_parts, parts, _half_digit(parts, S_DIGITS) + S_ROOM * np.abs(parts))}

    if written.noisy:
        if not found.noisy:
            raise InputError(f"{path}: the noise block is missing")
        frequency, nfmin_db, gamma_opt, rn = noise_parameters(written)
        read_frequency, read_nfmin_db, read_gamma, read_rn = noise_parameters(found)
        if len(read_frequency) != len(frequency) or not np.allclose(read_frequency, frequency,
                                                                    rtol=1e-12, atol=0):
            raise InputError(f"{path}: noise frequencies differ from those written")
        reference = written.z0[0, 0].real
        shares["NF_min"] = _share(read_nfmin_db, nfmin_db, NF_STEP + NOISE_ROOM)
        shares["Gamma_opt"] = _share(read_gamma, gamma_opt,
                                     GAMMA_STEP + np.abs(gamma_opt) * ANGLE_STEP + NOISE_ROOM)
        shares["R_n"] = _share(read_rn, rn, RN_STEP * reference + NOISE_ROOM)

        # Touchstone 1.1 gives R_n divided by the option line's R, so check the printed column
        raw = Touchstone(str(path))
        if raw.noise is None or raw.noise.shape != (len(frequency), 5):
            raise InputError(f"{path}: the noise block is not a row of five numbers a frequency")
        shares["R_n / R as printed"] = _share(raw.noise[:, 4] * raw.resistance.real, rn,
                                              RN_STEP * reference + NOISE_ROOM)

    worst = max(shares, key=shares.get)
    if not shares[worst] <= 1.0:
        raise InputError(f"{path}: {worst} reads back {shares[worst]:.3g} times its rounding away")
    return found, shares[worst]


def _half_digit(values, digits):
    """Half a unit in the last digit of each value printed with '{:.<digits>e}'."""
    magnitude = np.abs(values)
    exponent = np.floor(np.log10(np.where(magnitude > 0, magnitude, 1.0)))
    return np.where(magnitude > 0, 0.5 * 10.0 ** (exponent - digits), np.finfo(float).tiny)


def _share(found, expected, step):
    difference = np.abs(np.asarray(found) - np.asarray(expected))
    if not np.all(np.isfinite(difference)):
        return math.inf
    return float(np.max(difference / np.asarray(step)))
