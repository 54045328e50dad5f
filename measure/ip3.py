import argparse
import math
import sys

import numpy as np

import wrdata
from wrdata import InputError


def integer_hz(value, name):
    whole = round(value)
    if whole <= 0 or abs(value - whole) > 1e-3:
        raise InputError(f"{name} must be a positive whole number of Hz, got {value!r}")
    return whole


def tone_db(window, bin_index):
    count = len(window)
    phase = np.exp(-2j * np.pi * bin_index * np.arange(count) / count)
    amplitude = 2.0 * abs(np.dot(window, phase)) / count
    if amplitude == 0.0:
        raise InputError(f"zero amplitude at bin {bin_index} of the window")
    return 20.0 * math.log10(amplitude)


def measure(path, f1, f2, pin_dbm, periods):
    f1_hz = integer_hz(f1, "--f1")
    f2_hz = integer_hz(f2, "--f2")
    if f1_hz >= f2_hz:
        raise InputError("--f1 must be below --f2")
    if periods < 1:
        raise InputError("--periods must be at least 1")
    beat_hz = math.gcd(f1_hz, f2_hz)
    im3_low_hz = 2 * f1_hz - f2_hz
    im3_high_hz = 2 * f2_hz - f1_hz
    if im3_low_hz <= 0:
        raise InputError("2*f1-f2 is not a positive frequency")

    time, columns = wrdata.read(path, "time", ["v(outp)", "v(outn)"])
    outp = wrdata.require_real(path, "v(outp)", columns["v(outp)"])
    outn = wrdata.require_real(path, "v(outn)", columns["v(outn)"])
    step = wrdata.uniform_step(path, time)
    if 1.0 / step < 4.0 * im3_high_hz:
        raise InputError(
            f"{path}: sample rate {1.0 / step:.6g} Hz is below 4x (2f2-f1) = {4.0 * im3_high_hz:.6g} Hz")
    duration = periods / beat_hz
    count = wrdata.whole_samples(path, duration, step, "window")
    if count + 1 > len(time):
        raise InputError(
            f"{path}: window of {periods} beat period(s) ({duration:.6g} s) does not fit"
            f" in the {time[-1] - time[0]:.6g} s record")

    # window ends at the last sample, which duplicates the first and is left out
    differential = (outp - outn)[-count - 1:-1]

    def level(frequency_hz):
        return tone_db(differential, frequency_hz // beat_hz * periods)

    fundamental_low = level(f1_hz)
    fundamental_high = level(f2_hz)
    im3_low_dbc = level(im3_low_hz) - fundamental_low
    im3_high_dbc = level(im3_high_hz) - fundamental_high
    iip3_low = pin_dbm - im3_low_dbc / 2.0
    iip3_high = pin_dbm - im3_high_dbc / 2.0
    return {
        "iip3_dbm": min(iip3_low, iip3_high),
        "iip3_low_dbm": iip3_low,
        "iip3_high_dbm": iip3_high,
        "im3_low_dbc": im3_low_dbc,
        "im3_high_dbc": im3_high_dbc,
    }


def add_tone_arguments(parser):
    parser.add_argument("file")
    parser.add_argument("--f1", type=float, required=True)
    parser.add_argument("--f2", type=float, required=True)
    parser.add_argument("--pin-dbm", type=float, required=True, help="input power per tone")
    parser.add_argument("--periods", type=int, default=1, help="beat periods in the window")


def main():
    parser = argparse.ArgumentParser(description="Two-tone IIP3 from a transient record.")
    add_tone_arguments(parser)
    arguments = parser.parse_args()
    figures = measure(arguments.file, arguments.f1, arguments.f2, arguments.pin_dbm,
                      arguments.periods)
    for name, value in figures.items():
        wrdata.figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except InputError as error:
        sys.exit(f"ip3: {error}")
