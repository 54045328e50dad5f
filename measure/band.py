import argparse
import math
import sys

import numpy as np

import wrdata
from wrdata import InputError


def crossing(frequency, values, inside, outside, level):
    """Frequency between two neighbouring points where the curve meets level, linear in log f."""
    fraction = (values[inside] - level) / (values[inside] - values[outside])
    low, high = math.log(frequency[inside]), math.log(frequency[outside])
    return math.exp(low + fraction * (high - low))


def interval(frequency, values, level):
    """Edges of the stretch around the largest value where the curve stays at or above level."""
    peak = int(np.argmax(values))
    if values[peak] < level:
        raise InputError(f"the curve never reaches {level:.6g}")
    low = peak
    while low > 0 and values[low - 1] >= level:
        low -= 1
    high = peak
    while high < len(values) - 1 and values[high + 1] >= level:
        high += 1
    if low == 0 or high == len(values) - 1:
        end = frequency[0] if low == 0 else frequency[-1]
        raise InputError(f"the curve does not cross {level:.6g} before the sweep's end at {end:.6g} Hz")
    return (crossing(frequency, values, low, low - 1, level),
            crossing(frequency, values, high, high + 1, level), peak)


def main():
    parser = argparse.ArgumentParser(description="Band edges of a curve from an ac sweep.")
    parser.add_argument("file")
    parser.add_argument("--column", required=True)
    parser.add_argument("--name", required=True, help="prefix of the printed figures")
    group = parser.add_mutually_exclusive_group(required=True)
    group.add_argument("--drop", type=float, help="dB below the curve's peak")
    group.add_argument("--below", type=float, help="level that the curve stays at or below")
    arguments = parser.parse_args()
    if arguments.drop is not None and arguments.drop <= 0:
        raise InputError("--drop must be positive")

    path = arguments.file
    frequency, columns = wrdata.read(path, "frequency", [arguments.column])
    values = wrdata.require_real(path, arguments.column, columns[arguments.column.lower()])
    if len(values) < 3 or frequency[0] <= 0:
        raise InputError(f"{path}: need three or more points at positive frequencies")
    name = arguments.name
    try:
        if arguments.drop is not None:
            level = np.max(values) - arguments.drop
            low, high, peak = interval(frequency, values, level)
            wrdata.figure(f"{name}_peak_db", values[peak])
            wrdata.figure(f"{name}_peak_hz", frequency[peak])
        else:
            low, high, peak = interval(frequency, -values, -arguments.below)
            wrdata.figure(f"{name}_least_db", values[peak])
    except InputError as error:
        raise InputError(f"{path}: column '{arguments.column}': {error}") from None
    wrdata.figure(f"{name}_low_hz", low)
    wrdata.figure(f"{name}_high_hz", high)


if __name__ == "__main__":
    try:
        main()
    except InputError as error:
        sys.exit(f"band: {error}")
