import argparse
import math
import sys

import numpy as np

import wrdata
from ip3 import add_tone_arguments, integer_hz
from wrdata import InputError


def products(f1_hz, f2_hz, order):
    """Frequencies of every mixing product m f1 + n f2 up to |m| + |n| = order, DC included."""
    found = set()
    for m in range(-order, order + 1):
        for n in range(-order, order + 1):
            if abs(m) + abs(n) <= order:
                found.add(abs(m * f1_hz + n * f2_hz))
    return found


def spectrum_of(signal, count):
    return 2.0 * np.abs(np.fft.rfft(signal[-count - 1:-1])) / count


def measure(path, f1, f2, pin_dbm, periods, floor_margin_db):
    """IIP2 from the f2 - f1 product of the differential output over the last `periods` beat
    periods, against the weaker tone.

    Each output alone must carry an IM2 bin `floor_margin_db` over the simulation's floor (the
    median of the bins below f1 / 2 that hold no product up to fifth order, where a run's error is
    largest), or the circuit makes no second-order product and no IIP2 can be read. Where the
    halves cancel so well that the differential IM2 bin sits under that margin, the figure is the
    bound that the floor sets, and im2_below_floor says so."""
    f1_hz = integer_hz(f1, "--f1")
    f2_hz = integer_hz(f2, "--f2")
    if f1_hz >= f2_hz:
        raise InputError("--f1 must be below --f2")
    if periods < 1:
        raise InputError("--periods must be at least 1")
    beat_hz = math.gcd(f1_hz, f2_hz)

    time, columns = wrdata.read(path, "time", ["v(outp)", "v(outn)"])
    outp = wrdata.require_real(path, "v(outp)", columns["v(outp)"])
    outn = wrdata.require_real(path, "v(outn)", columns["v(outn)"])
    step = wrdata.uniform_step(path, time)
    if 1.0 / step < 4.0 * (f1_hz + f2_hz):
        raise InputError(f"{path}: sample rate {1.0 / step:.6g} Hz is below 4x (f1 + f2)")
    duration = periods / beat_hz
    count = wrdata.whole_samples(path, duration, step, "window")
    if count + 1 > len(time):
        raise InputError(f"{path}: window of {periods} beat period(s) does not fit in the record")

    def bin_of(frequency_hz):
        return frequency_hz * periods // beat_hz

    occupied = {bin_of(frequency) for frequency in products(f1_hz, f2_hz, 5)}
    free = [index for index in range(1, bin_of(f1_hz) // 2) if index not in occupied]
    if len(free) < 10:
        raise InputError(f"{path}: too few free bins to judge the floor")

    def over_floor_db(spectrum):
        floor = float(np.median(spectrum[free]))
        im2 = spectrum[bin_of(f2_hz - f1_hz)]
        if floor <= 0.0:
            raise InputError(f"{path}: the record has no floor to judge (an exact zero)")
        return 20.0 * math.log10(im2 / floor) if im2 > 0 else -math.inf, floor

    # window ends at the last sample, which duplicates the first and is left out
    for name, single in (("outp", outp), ("outn", outn)):
        margin_db, _ = over_floor_db(spectrum_of(single, count))
        if margin_db < floor_margin_db:
            raise InputError(
                f"{path}: the IM2 bin of {name} stands {margin_db:.1f} dB over the numerical floor, less"
                f" than {floor_margin_db:g} dB: the circuit makes no second-order product, no IIP2 can be read")

    differential = spectrum_of(outp - outn, count)
    fundamental = min(differential[bin_of(f1_hz)], differential[bin_of(f2_hz)])
    if fundamental <= 0.0:
        raise InputError(f"{path}: no tone at the output")
    margin_db, floor = over_floor_db(differential)
    below = margin_db < floor_margin_db
    im2 = floor * 10 ** (floor_margin_db / 20) if below else differential[bin_of(f2_hz - f1_hz)]
    im2_dbc = 20.0 * math.log10(im2 / fundamental)
    figures = {"iip2_dbm": pin_dbm - im2_dbc, "im2_dbc": im2_dbc, "im2_below_floor": 1.0 if below else 0.0}
    if not below:
        figures["im2_over_floor_db"] = margin_db
    return figures


def main():
    parser = argparse.ArgumentParser(description="Two-tone IIP2 (f2 - f1) from a transient record.")
    add_tone_arguments(parser)
    parser.add_argument("--floor-margin-db", type=float, default=20.0)
    arguments = parser.parse_args()
    figures = measure(arguments.file, arguments.f1, arguments.f2, arguments.pin_dbm,
                      arguments.periods, arguments.floor_margin_db)
    for name, value in figures.items():
        wrdata.figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except InputError as error:
        sys.exit(f"ip2: {error}")
