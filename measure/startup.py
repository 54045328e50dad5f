import argparse
import sys

import numpy as np

import wrdata
from wrdata import InputError

COLUMNS = ["i(l.xdut.xtp.lp)", "i(l.xdut.xtn.lp)", "i(vdd)"]
FINAL_SHARE = 0.2


def settle(time, signal, band, settled_by, drift, what):
    """Final value (mean of the last fifth) and the time after which the signal stays within band."""
    tail = time >= time[-1] - FINAL_SHARE * (time[-1] - time[0])
    before = (time >= time[-1] - 2 * FINAL_SHARE * (time[-1] - time[0])) & ~tail
    if np.count_nonzero(tail) < 2 or np.count_nonzero(before) < 2:
        raise InputError(f"{what}: record too short to find a final value")
    final = np.mean(signal[tail])
    if final == 0.0:
        raise InputError(f"{what}: final value is exactly zero")
    change = abs(final - np.mean(signal[before])) / abs(final)
    if change > drift:
        raise InputError(
            f"{what} has not settled: it moves {100 * change:.3g}% between the last two fifths"
            f" of the record (limit {100 * drift:.3g}%)")

    error = np.abs(signal - final) - band * abs(final)
    outside = np.flatnonzero(error > 0)
    if len(outside) == 0:
        return final, time[0]
    last = outside[-1]
    if last == len(time) - 1:
        raise InputError(f"{what} has not settled: outside the {100 * band:g}% band at the end")
    # where the signal enters the band for the last time
    share = error[last] / (error[last] - error[last + 1])
    settled = time[last] + share * (time[last + 1] - time[last])
    latest = time[0] + settled_by * (time[-1] - time[0])
    if settled > latest:
        raise InputError(
            f"{what} has not settled: it enters the {100 * band:g}% band at {settled * 1e9:.4g} ns,"
            f" after {latest * 1e9:.4g} ns ({settled_by:g} of the record)")
    return final, settled


def main():
    parser = argparse.ArgumentParser(description="M1 current and settling after start-up.")
    parser.add_argument("file")
    parser.add_argument("--band", type=float, default=0.01, help="settling band, share of final")
    parser.add_argument("--settled-by", type=float, default=0.5,
                        help="share of the record by which every current must be settled")
    parser.add_argument("--drift", type=float, default=0.001,
                        help="largest change between the last two fifths, share of final")
    arguments = parser.parse_args()
    if not 0 < arguments.band < 1 or not 0 < arguments.settled_by <= 1 or arguments.drift <= 0:
        raise InputError("need 0 < --band < 1, 0 < --settled-by <= 1 and --drift > 0")

    path = arguments.file
    time, columns = wrdata.read(path, "time", COLUMNS)
    values = {name: wrdata.require_real(path, name, columns[name]) for name in COLUMNS}

    def measure(signal, what):
        try:
            return settle(time, signal, arguments.band, arguments.settled_by, arguments.drift,
                          what)
        except InputError as error:
            raise InputError(f"{path}: {error}") from None

    m1a, settle_a = measure(values["i(l.xdut.xtp.lp)"], "M1A current")
    m1b, settle_b = measure(values["i(l.xdut.xtn.lp)"], "M1B current")
    supply, settle_supply = measure(-values["i(vdd)"], "supply current")

    wrdata.figure("i_m1_ma", m1a * 1e3)
    wrdata.figure("i_m1b_ma", m1b * 1e3)
    wrdata.figure("settle_ns", max(settle_a, settle_b) * 1e9)
    wrdata.figure("supply_ma", supply * 1e3)
    wrdata.figure("supply_settle_ns", settle_supply * 1e9)


if __name__ == "__main__":
    try:
        main()
    except InputError as error:
        sys.exit(f"startup: {error}")
