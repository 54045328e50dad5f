import argparse
import math
import sys

import numpy as np

import wrdata
from wrdata import InputError

COLUMNS = ["v(outp)", "v(outn)", "v(srcp)", "v(srcn)"]


def tone_amplitude(window, time, frequency):
    phase = np.exp(-2j * np.pi * frequency * time)
    return 2.0 * abs(np.dot(window, phase)) / len(window)


def level(path, frequency, periods, rsource):
    """(available input power in dBm, gain from the EMF to the output in dB) of one record."""
    time, columns = wrdata.read(path, "time", COLUMNS)
    values = {name: wrdata.require_real(path, name, columns[name]) for name in COLUMNS}
    step = wrdata.uniform_step(path, time)
    count = wrdata.whole_samples(path, periods / frequency, step, "window")
    if count + 1 > len(time):
        raise InputError(f"{path}: window of {periods} period(s) does not fit in the record")

    # window ends at the last sample, which duplicates the first and is left out
    window = slice(-count - 1, -1)
    output = (values["v(outp)"] - values["v(outn)"])[window]
    emf = (values["v(srcp)"] - values["v(srcn)"])[window]
    emf_peak = tone_amplitude(emf, time[window], frequency)
    output_peak = tone_amplitude(output, time[window], frequency)
    if emf_peak == 0.0 or output_peak == 0.0:
        raise InputError(f"{path}: no tone at {frequency:.6g} Hz")
    power_dbm = 10.0 * math.log10(emf_peak ** 2 / (8.0 * rsource) / 1e-3)
    return power_dbm, 20.0 * math.log10(output_peak / emf_peak)


def compression_point(levels, compression):
    """Input power where the gain has fallen by `compression` dB from that of the lowest level."""
    levels = sorted(levels)
    if len(levels) < 2:
        raise InputError("need at least two input levels")
    for (low, _), (high, _) in zip(levels, levels[1:]):
        if high - low < 0.01:
            raise InputError(f"two records at the same input power ({low:.2f} dBm)")
    small = levels[0][1]
    target = small - compression
    for (power_low, gain_low), (power_high, gain_high) in zip(levels, levels[1:]):
        if gain_high <= target:
            fraction = (gain_low - target) / (gain_low - gain_high)
            return small, power_low + fraction * (power_high - power_low)
    power, gain = levels[-1]
    raise InputError(f"gain falls by {small - gain:.2f} dB only, up to {power:.2f} dBm")


def main():
    parser = argparse.ArgumentParser(description="Input 1 dB compression point from single-tone runs.")
    parser.add_argument("files", nargs="+")
    parser.add_argument("--freq", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--periods", type=int, required=True, help="tone periods in the window")
    parser.add_argument("--rsource", type=float, default=100.0, help="differential source, ohm")
    parser.add_argument("--compression", type=float, default=1.0, help="dB")
    arguments = parser.parse_args()
    if arguments.freq <= 0 or arguments.periods < 1 or arguments.rsource <= 0:
        raise InputError("--freq, --periods and --rsource must be positive")
    if arguments.compression <= 0:
        raise InputError("--compression must be positive")

    levels = [level(path, arguments.freq, arguments.periods, arguments.rsource)
              for path in arguments.files]
    highest = max(levels)
    wrdata.figure("pin_max_dbm", highest[0])
    wrdata.figure("compression_max_db", min(levels)[1] - highest[1])
    small, point = compression_point(levels, arguments.compression)
    wrdata.figure("gain_emf_small_db", small)
    wrdata.figure("ip1db_dbm", point)


if __name__ == "__main__":
    try:
        main()
    except InputError as error:
        sys.exit(f"p1db: {error}")
