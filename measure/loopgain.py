"""Loop gain from a Tian probe, and its phase and gain margins."""

import argparse
import math
import sys

import numpy as np

import wrdata
from wrdata import InputError

COLUMNS = ["va", "vb", "iv"]


def tian(va, vb, iv):
    """Loop gain T from the two injections at one break point.

    The probe is a voltage source from the driver side a to the load side b (V(a) - V(b) = 1 in
    the first run) and a unit current into a (second run). va, vb come from the first run and iv,
    the current through the voltage source towards b, from the second. T > 0 at dc means negative
    feedback.
    """
    va, vb, iv = (np.asarray(value, dtype=complex) for value in (va, vb, iv))
    if np.any(vb == 0) or np.any(iv == 0):
        raise InputError("probe reads exactly zero: the probe is not in the loop")
    voltage_ratio = -va / vb
    current_ratio = (1.0 - iv) / iv
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def _crossings(values, level):
    """Index and share of the step where values pass level."""
    above = values > level
    found = []
    for k in np.flatnonzero(above[:-1] != above[1:]):
        share = (level - values[k]) / (values[k + 1] - values[k])
        found.append((k, share))
    return found


def _at(values, k, share):
    return values[k] + share * (values[k + 1] - values[k])


def margins(frequency, loop):
    """Least phase margin over every 0 dB crossing and least gain margin over every -180 degree one."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) < 2 or np.any(frequency <= 0):
        raise InputError("need at least two positive frequencies")
    if np.any(loop == 0):
        raise InputError("loop gain is exactly zero at some frequency")
    log_f = np.log10(frequency)
    gain_db = 20.0 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90.0:
        raise InputError(
            f"loop gain at {frequency[0]:.3g} Hz has phase {phase[0]:.1f} deg: the loop is"
            " positive feedback there")

    unity = _crossings(gain_db, 0.0)
    if not unity:
        raise InputError(
            f"loop gain never crosses 0 dB: {gain_db[0]:.2f} dB at {frequency[0]:.3g} Hz,"
            f" {gain_db[-1]:.2f} dB at {frequency[-1]:.3g} Hz, {np.max(gain_db):.2f} dB at most")
    phase_margins = [(180.0 + _at(phase, k, share), 10 ** _at(log_f, k, share))
                     for k, share in unity]
    pm_deg, crossover_hz = min(phase_margins)

    turns = []
    for level in np.arange(-180.0, np.min(phase) - 1.0, -360.0):
        turns += _crossings(phase, level)
    if turns:
        gain_margins = [(-_at(gain_db, k, share), 10 ** _at(log_f, k, share))
                        for k, share in turns]
        gm_db, phase_crossover_hz = min(gain_margins)
    else:
        # No -180 degree crossing in the sweep: judge the gain where the phase lags most.
        worst = int(np.argmin(phase))
        gm_db, phase_crossover_hz = -gain_db[worst], frequency[worst]
        print(f"note: phase never crosses -180 deg up to {frequency[-1]:.3g} Hz"
              f" ({np.min(phase):.1f} deg at least); gain margin taken where the phase lags most")
    return {
        "pm_deg": pm_deg,
        "crossover_hz": crossover_hz,
        "gm_db": gm_db,
        "phase_crossover_hz": phase_crossover_hz,
        "dc_gain_db": gain_db[0],
    }


def read_probe(path):
    frequency, columns = wrdata.read(path, "frequency", COLUMNS)
    values = [wrdata.require_complex(path, name, columns[name]) for name in COLUMNS]
    try:
        return frequency, tian(*values)
    except InputError as error:
        raise InputError(f"{path}: {error}") from None


def report(frequency, loop, prefix="loop_"):
    found = margins(frequency, loop)
    wrdata.figure(f"{prefix}pm_deg", found["pm_deg"])
    wrdata.figure(f"{prefix}gm_db", found["gm_db"])
    wrdata.figure(f"{prefix}crossover_hz", found["crossover_hz"])
    wrdata.figure(f"{prefix}phase_crossover_hz", found["phase_crossover_hz"])
    wrdata.figure(f"{prefix}dc_gain_db", found["dc_gain_db"])
    return found


def main():
    parser = argparse.ArgumentParser(description="Loop gain and margins from a Tian probe record.")
    parser.add_argument("file")
    arguments = parser.parse_args()
    frequency, loop = read_probe(arguments.file)
    report(frequency, loop)


if __name__ == "__main__":
    try:
        main()
    except InputError as error:
        sys.exit(f"loopgain: {error}")
