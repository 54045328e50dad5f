"""Touchstone 1.1 files: n-port S-parameters, and the noise block of a two-port."""

import math
import re

import numpy as np

from wrdata import InputError

UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
FORMATS = ("ri", "ma", "db")
PAIRS_PER_LINE = 4


def write(path, frequency, s, reference, noise=None, comments=()):
    """S (frequency, port, port) in RI against a real reference; noise is (frequency, nfmin_db,
    gamma_opt, rn_ohm), written after the network data of a two-port."""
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
    ports = s.shape[1]
    if noise is not None and ports != 2:
        raise InputError("a noise block belongs to a two-port file only")

    lines = [f"! {line}" for line in comments]
    lines.append(f"# Hz S RI R {reference:g}")
    for point, matrix in zip(frequency, s):
        if ports == 2:
            # a two-port is written column by column: S11 S21 S12 S22
            rows = [[matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]]
        else:
            rows = [matrix[row, start:start + PAIRS_PER_LINE]
                    for row in range(ports) for start in range(0, ports, PAIRS_PER_LINE)]
        for index, row in enumerate(rows):
            fields = " ".join(f"{value.real: .12e} {value.imag: .12e}" for value in row)
            lead = f"{point:.12e}" if index == 0 else " " * 18
            lines.append(f"{lead} {fields}")

    if noise is not None:
        noise_frequency, nfmin_db, gamma_opt, rn_ohm = (np.asarray(item) for item in noise)
        if len(noise_frequency) == 0 or not np.all(np.diff(noise_frequency) > 0):
            raise InputError("noise frequencies must be present and strictly increasing")
        if noise_frequency[0] > frequency[-1]:
            raise InputError("noise data must start at or below the last network frequency")
        for values in (nfmin_db, gamma_opt, rn_ohm):
            if not np.all(np.isfinite(values)):
                raise InputError("a noise parameter is not finite")
        if np.any(rn_ohm < 0) or np.any(np.abs(gamma_opt) >= 1):
            raise InputError("R_n must not be negative and |Gamma_opt| must be below 1")
        lines.append("! noise parameters: frequency, NF_min (dB), |Gamma_opt|, angle (deg), R_n / R")
        for point, nfmin, gamma, rn in zip(noise_frequency, nfmin_db, gamma_opt, rn_ohm):
            lines.append(f"{point:.12e} {nfmin:.6f} {abs(gamma):.6f} "
                         f"{math.degrees(np.angle(gamma)):.4f} {rn / reference:.6f}")

    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


def read(path, ports=None):
    """(frequency, S, reference, noise or None) of a Touchstone 1.1 file; the port count comes
    from the .sNp extension unless given."""
    if ports is None:
        match = re.search(r"\.s(\d+)p$", str(path).lower())
        if not match:
            raise InputError(f"{path}: name does not end in .sNp")
        ports = int(match.group(1))
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})") from None

    option = None
    numbers = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            if option is not None:
                raise InputError(f"{path}: line {number}: second option line")
            option = _option(path, number, line)
            continue
        if option is None:
            raise InputError(f"{path}: line {number}: data before the option line")
        try:
            numbers.append([float(field) for field in line.split()])
        except ValueError:
            raise InputError(f"{path}: line {number}: cannot parse '{line}'") from None
    if option is None:
        raise InputError(f"{path}: no option line")
    unit, form, reference = option

    values = [value for row in numbers for value in row]
    block = 1 + 2 * ports * ports
    frequency, s, position = [], [], 0
    while position < len(values):
        point = values[position] * unit
        # a two-port's noise block starts where the frequency falls back
        if frequency and point <= frequency[-1]:
            if ports == 2:
                break
            raise InputError(f"{path}: frequency {point:g} Hz is not above the one before")
        if position + block > len(values):
            raise InputError(f"{path}: network data ends inside the point at {point:g} Hz")
        pairs = np.array(values[position + 1:position + block]).reshape(-1, 2)
        matrix = _complex(pairs, form).reshape(ports, ports)
        if ports == 2:
            matrix = matrix.T
        frequency.append(point)
        s.append(matrix)
        position += block
    if not frequency:
        raise InputError(f"{path}: no network data")

    noise = None
    if position < len(values):
        if ports != 2:
            raise InputError(f"{path}: data after the network data of a {ports}-port")
        rest = values[position:]
        if len(rest) % 5:
            raise InputError(f"{path}: noise block is not rows of five numbers")
        rows = np.array(rest).reshape(-1, 5)
        noise_frequency = rows[:, 0] * unit
        if not np.all(np.diff(noise_frequency) > 0):
            raise InputError(f"{path}: noise frequencies are not strictly increasing")
        gamma = rows[:, 2] * np.exp(1j * np.radians(rows[:, 3]))
        noise = (noise_frequency, rows[:, 1], gamma, rows[:, 4] * reference)
    return np.array(frequency), np.array(s), reference, noise


def _option(path, number, line):
    fields = line[1:].lower().split()
    unit, parameter, form, reference = 1e9, "s", "ma", 50.0
    index = 0
    while index < len(fields):
        field = fields[index]
        if field in UNITS:
            unit = UNITS[field]
        elif field in FORMATS:
            form = field
        elif field == "r":
            try:
                reference = float(fields[index + 1])
            except (IndexError, ValueError):
                raise InputError(f"{path}: line {number}: R without a resistance") from None
            index += 1
        elif field in ("s", "y", "z", "h", "g"):
            parameter = field
        else:
            raise InputError(f"{path}: line {number}: unknown option '{field}'")
        index += 1
    if parameter != "s":
        raise InputError(f"{path}: line {number}: only S-parameters are read")
    if not reference > 0:
        raise InputError(f"{path}: line {number}: reference resistance must be positive")
    return unit, form, reference


def _complex(pairs, form):
    if form == "ri":
        return pairs[:, 0] + 1j * pairs[:, 1]
    magnitude = pairs[:, 0] if form == "ma" else 10.0 ** (pairs[:, 0] / 20.0)
    return magnitude * np.exp(1j * np.radians(pairs[:, 1]))

