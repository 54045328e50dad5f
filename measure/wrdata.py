"""Reader for ngspice wrdata files (wr_singlescale, wr_vecnames)."""

import math

import numpy as np


class InputError(Exception):
    pass


def read(path, scale_name, names=None):
    """Return (scale, {name: array}); names lower-case, complex where a name is paired."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})") from None
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise InputError(f"{path}: empty file")
    header = lines[0].lower().split()
    if not header or _is_number(header[0]):
        raise InputError(f"{path}: no header line (set wr_vecnames)")
    if header[0] != scale_name:
        raise InputError(f"{path}: scale is '{header[0]}', expected '{scale_name}'")
    rows = [line.split() for line in lines[1:]]
    if not rows:
        raise InputError(f"{path}: no data rows")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise InputError(
                f"{path}: line {number} has {len(row)} fields, header has {len(header)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        for number, row in enumerate(rows, start=2):
            for field in row:
                if not _is_number(field):
                    raise InputError(f"{path}: line {number}: cannot parse '{field}'") from None
        raise
    bad = ~np.isfinite(table)
    if bad.any():
        row_index, column_index = np.argwhere(bad)[0]
        raise InputError(
            f"{path}: line {row_index + 2}: non-finite value in column '{header[column_index]}'")
    scale = table[:, 0]
    if len(scale) > 1 and not np.all(np.diff(scale) > 0):
        raise InputError(f"{path}: {scale_name} is not strictly increasing")

    columns = {}
    index = 1
    while index < len(header):
        name = header[index]
        if name in columns:
            raise InputError(f"{path}: column '{name}' appears more than once, not as a pair")
        paired = index + 1 < len(header) and header[index + 1] == name
        if paired:
            if index + 2 < len(header) and header[index + 2] == name:
                raise InputError(f"{path}: column '{name}' appears more than twice")
            values = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            values = table[:, index]
            index += 1
        if name == scale_name:
            # 'wrdata all' and files without wr_singlescale repeat the scale
            if not np.array_equal(values, table[:, 0]):
                raise InputError(f"{path}: column '{name}' differs from the scale")
            continue
        columns[name] = values

    if names is None:
        return scale, columns
    picked = {}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise InputError(f"{path}: no column '{name}'")
        picked[key] = columns[key]
    return scale, picked


def require_real(path, name, values):
    if np.iscomplexobj(values):
        raise InputError(f"{path}: column '{name}' is complex, expected real")
    return values


def require_complex(path, name, values):
    if not np.iscomplexobj(values):
        raise InputError(f"{path}: column '{name}' is real, expected a complex pair")
    return values


def uniform_step(path, time, minimum_rows=2):
    """Step of a uniform time grid; fails on a short or non-uniform record."""
    if len(time) < minimum_rows:
        raise InputError(f"{path}: record has {len(time)} rows, need at least {minimum_rows}")
    step = (time[-1] - time[0]) / (len(time) - 1)
    worst = np.max(np.abs(np.diff(time) - step))
    if worst > 1e-6 * step:
        raise InputError(
            f"{path}: time grid not uniform (step deviates by {worst / step:.2e} of the step;"
            " linearize, and set numdgt=15)")
    return step


def whole_samples(path, duration, step, what):
    """Samples in a duration that must hold a whole number of steps."""
    count = duration / step
    whole = round(count)
    if whole < 1 or abs(count - whole) > 1e-3:
        raise InputError(
            f"{path}: {what} of {duration:.6g} s is not a whole number of {step:.6g} s steps")
    return whole


def figure(name, value):
    if not math.isfinite(value):
        raise InputError(f"{name} is not finite")
    print(f"{name} = {value:.8g}")


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True
