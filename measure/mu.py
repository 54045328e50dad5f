import argparse
import sys

import numpy as np

import wrdata
from wrdata import InputError

S_NAMES = ["s11", "s21", "s12", "s22"]


def edwards_sinsky_mu(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    if np.any(denominator == 0.0):
        raise InputError("mu undefined where |S22 - Delta*conj(S11)| + |S12*S21| is 0")
    return (1.0 - np.abs(s11) ** 2) / denominator


def band_mu(path, low, high):
    frequency, columns = wrdata.read(path, "frequency", S_NAMES)
    s = {name: wrdata.require_complex(path, name, columns[name]) for name in S_NAMES}
    inside = (frequency >= low) & (frequency <= high)
    if not inside.any():
        raise InputError(f"{path}: no point between {low:.6g} and {high:.6g} Hz")
    try:
        mu = edwards_sinsky_mu(s["s11"][inside], s["s21"][inside], s["s12"][inside],
                               s["s22"][inside])
    except InputError as error:
        raise InputError(f"{path}: {error}") from None
    worst = int(np.argmin(mu))
    return mu[worst], frequency[inside][worst]


def main():
    parser = argparse.ArgumentParser(description="Least Edwards-Sinsky mu over DM and CM.")
    parser.add_argument("dm_file")
    parser.add_argument("cm_file")
    parser.add_argument("--from", dest="low", type=float, default=10e6)
    parser.add_argument("--to", dest="high", type=float, default=20e9)
    arguments = parser.parse_args()
    if arguments.high < arguments.low:
        raise InputError("--to must not be below --from")
    dm_mu, dm_hz = band_mu(arguments.dm_file, arguments.low, arguments.high)
    cm_mu, cm_hz = band_mu(arguments.cm_file, arguments.low, arguments.high)
    mode, worst_mu, worst_hz = min(("dm", dm_mu, dm_hz), ("cm", cm_mu, cm_hz),
                                   key=lambda reading: reading[1])
    wrdata.figure("mu_min", worst_mu)
    wrdata.figure("mu_dm_min", dm_mu)
    wrdata.figure("mu_cm_min", cm_mu)
    wrdata.figure("mu_min_freq_hz", worst_hz)
    print(f"least mu in {mode} at {worst_hz:.6g} Hz")


if __name__ == "__main__":
    try:
        main()
    except InputError as error:
        sys.exit(f"mu: {error}")
