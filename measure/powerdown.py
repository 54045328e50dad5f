import argparse
import sys

import numpy as np

import wrdata
from wrdata import InputError

M1_COLUMNS = ["i(l.xdut.xtp.lp)", "i(l.xdut.xtn.lp)"]
SUPPLY = "i(vdd)"
CONTROL = "v(pd)"
COLUMNS = M1_COLUMNS + [SUPPLY, CONTROL]
FINAL_SHARE = 0.2


def mean_between(time, signal, start, end):
    """Time average of a piecewise-linear signal over [start, end]."""
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, signal)
    return np.trapezoid(values, points) / (end - start)


def edges(time, control):
    """Times at which the control crosses half its high level, rising and then falling."""
    high = np.max(control)
    if high <= 0:
        raise InputError(f"{CONTROL} never rises")
    above = control >= high / 2
    if above[0]:
        raise InputError(f"{CONTROL} is high at the start: the record must begin powered up")
    changes = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) != 2:
        raise InputError(f"{CONTROL} must rise once and fall once, found {len(changes)} edges")

    def crossing(index):
        a, b = control[index] - high / 2, control[index + 1] - high / 2
        return time[index] + a / (a - b) * (time[index + 1] - time[index])

    return crossing(changes[0]), crossing(changes[1])


def settle(time, signal, start, band, settled_by, drift, what):
    """Final value (mean of the last fifth after start) and the time from start after which the
    signal stays within band of it."""
    end = time[-1]
    length = end - start
    tail_start = end - FINAL_SHARE * length
    before_start = end - 2 * FINAL_SHARE * length
    if np.count_nonzero(time >= before_start) < 4:
        raise InputError(f"{what}: record too short after the wake-up to find a final value")
    final = mean_between(time, signal, tail_start, end)
    if final == 0.0:
        raise InputError(f"{what}: final value is exactly zero")
    change = abs(final - mean_between(time, signal, before_start, tail_start)) / abs(final)
    if change > drift:
        raise InputError(
            f"{what} has not settled: it moves {100 * change:.3g}% between the last two fifths"
            f" of the wake-up (limit {100 * drift:.3g}%)")

    after = time > start
    times = np.concatenate(([start], time[after]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[after]))
    error = np.abs(values - final) - band * abs(final)
    outside = np.flatnonzero(error > 0)
    if len(outside) == 0:
        return final, 0.0
    last = outside[-1]
    if last == len(times) - 1:
        raise InputError(f"{what} has not settled: outside the {100 * band:g}% band at the end")
    share = error[last] / (error[last] - error[last + 1])
    settled = times[last] + share * (times[last + 1] - times[last]) - start
    if settled > settled_by * length:
        raise InputError(
            f"{what} has not settled: it enters the {100 * band:g}% band {settled * 1e9:.4g} ns"
            f" after power_down falls, later than {settled_by:g} of the wake-up record")
    return final, settled


def main():
    parser = argparse.ArgumentParser(
        description="Supply current in power-down and the wake-up after power_down falls.")
    parser.add_argument("file")
    parser.add_argument("--hold", type=float, default=10e-6,
                        help="time after power_down rises at which the supply current is read")
    parser.add_argument("--window", type=float, default=1e-6,
                        help="the supply current is averaged over this time, ending at --hold")
    parser.add_argument("--band", type=float, default=0.01, help="settling band, share of final")
    parser.add_argument("--settled-by", type=float, default=0.5,
                        help="share of the wake-up record by which every current must be settled")
    parser.add_argument("--drift", type=float, default=0.001,
                        help="largest change between the last two fifths, share of final")
    arguments = parser.parse_args()
    if not 0 < arguments.window <= arguments.hold:
        raise InputError("need 0 < --window <= --hold")
    if not 0 < arguments.band < 1 or not 0 < arguments.settled_by <= 1 or arguments.drift <= 0:
        raise InputError("need 0 < --band < 1, 0 < --settled-by <= 1 and --drift > 0")

    path = arguments.file
    time, columns = wrdata.read(path, "time", COLUMNS)
    values = {name: wrdata.require_real(path, name, columns[name]) for name in COLUMNS}
    supply = -values[SUPPLY]

    try:
        rise, fall = edges(time, values[CONTROL])
        if rise <= time[0]:
            raise InputError(f"{CONTROL} rises at the first sample, before any powered-up record")
        read = rise + arguments.hold
        if read > fall:
            raise InputError(
                f"{CONTROL} falls {(fall - rise) * 1e6:.4g} us after it rises, before the"
                f" supply current is read at {arguments.hold * 1e6:.4g} us")
        off_current = mean_between(time, supply, read - arguments.window, read)

        results = {}
        for name, signal, what in [(M1_COLUMNS[0], values[M1_COLUMNS[0]], "M1A current"),
                                   (M1_COLUMNS[1], values[M1_COLUMNS[1]], "M1B current"),
                                   (SUPPLY, supply, "supply current")]:
            final, settled = settle(time, signal, fall, arguments.band, arguments.settled_by,
                                    arguments.drift, what)
            before = mean_between(time, signal, time[0], rise)
            if abs(before - final) > arguments.band * abs(final):
                raise InputError(
                    f"{what} wakes up to {final:.6g} A against {before:.6g} A before power-down")
            results[name] = (final, settled)
        if results[SUPPLY][0] <= 0:
            raise InputError(
                f"supply current after the wake-up is not positive: check the sign of {SUPPLY}")
    except InputError as error:
        raise InputError(f"{path}: {error}") from None

    wrdata.figure("off_supply_ua", off_current * 1e6)
    wrdata.figure("i_m1_ma", results[M1_COLUMNS[0]][0] * 1e3)
    wrdata.figure("i_m1b_ma", results[M1_COLUMNS[1]][0] * 1e3)
    wrdata.figure("wake_ns", max(results[M1_COLUMNS[0]][1], results[M1_COLUMNS[1]][1]) * 1e9)
    wrdata.figure("supply_ma", results[SUPPLY][0] * 1e3)
    wrdata.figure("wake_supply_ns", results[SUPPLY][1] * 1e9)


if __name__ == "__main__":
    try:
        main()
    except InputError as error:
        sys.exit(f"powerdown: {error}")
