import argparse
import sys

import numpy as np

import band
import nf
import wrdata
from wrdata import InputError


def figure_of_merit(gain_db, nf_db, bandwidth_ghz, power_mw):
    """Eq. (18) of the paper: gain and F each the average, in dB, of the largest and least values
    in the band; gain as an amplitude ratio (this reproduces the paper's Table III)."""
    if bandwidth_ghz <= 0 or power_mw <= 0:
        raise InputError("bandwidth and power must be positive")
    gain = 10 ** ((max(gain_db) + min(gain_db)) / 2 / 20)
    factor = 10 ** ((max(nf_db) + min(nf_db)) / 2 / 10)
    if factor <= 1.0:
        raise InputError("noise figure is not above 0 dB")
    return gain * bandwidth_ghz / ((factor - 1.0) * power_mw)


def within(frequency, values, low, high, what):
    """Values inside the band, with the band's edges interpolated in log f."""
    if low < frequency[0] or high > frequency[-1]:
        raise InputError(f"{low:.6g}-{high:.6g} Hz is not inside the {what} sweep")
    inside = (frequency > low) & (frequency < high)
    edges = np.interp(np.log([low, high]), np.log(frequency), values)
    return np.concatenate([edges, values[inside]])


def report(name, gain, noise, low, high, power_mw):
    gain_db = within(*gain, low, high, "gain")
    nf_db = within(*noise, low, high, "noise")
    value = figure_of_merit(gain_db, nf_db, (high - low) / 1e9, power_mw)
    wrdata.figure(f"{name}_low_hz", low)
    wrdata.figure(f"{name}_high_hz", high)
    wrdata.figure(f"{name}_gain_max_db", np.max(gain_db))
    wrdata.figure(f"{name}_gain_min_db", np.min(gain_db))
    wrdata.figure(f"{name}_nf_max_db", np.max(nf_db))
    wrdata.figure(f"{name}_nf_min_db", np.min(nf_db))
    wrdata.figure(f"{name}_fom", value)


def main():
    parser = argparse.ArgumentParser(description="Figure of merit, eq. (18), from ac and noise sweeps.")
    parser.add_argument("--ac", required=True, help="wrdata file with the gain in dB")
    parser.add_argument("--noise", required=True, help="wrdata file as benches/noise.sp writes it")
    parser.add_argument("--column", default="insertion", help="gain column of the ac file")
    parser.add_argument("--power-mw", type=float, required=True)
    parser.add_argument("--rsource", type=float, default=50.0, help="ohm per side")
    parser.add_argument("--band", type=float, nargs=2, metavar=("LOW", "HIGH"),
                        help="a fixed band in Hz, besides the 3-dB band")
    arguments = parser.parse_args()
    if arguments.power_mw <= 0:
        raise InputError("--power-mw must be positive")

    frequency, columns = wrdata.read(arguments.ac, "frequency", [arguments.column])
    gain = wrdata.require_real(arguments.ac, arguments.column, columns[arguments.column.lower()])
    noise_frequency, noise = wrdata.read(arguments.noise, "frequency", nf.COLUMNS)
    values = {name: wrdata.require_real(arguments.noise, name, noise[name]) for name in nf.COLUMNS}
    nf_db = nf.noise_figure_db(values["ndut"], values["hp2"], values["hn2"], arguments.rsource,
                               290.0)

    if arguments.band:
        low, high = arguments.band
        if not 0 < low < high:
            raise InputError("--band needs 0 < LOW < HIGH")
        report("band", (frequency, gain), (noise_frequency, nf_db), low, high, arguments.power_mw)
    try:
        low, high, _ = band.interval(frequency, gain, np.max(gain) - 3.0)
    except InputError as error:
        raise InputError(f"{arguments.ac}: 3-dB band: {error}") from None
    report("bw3", (frequency, gain), (noise_frequency, nf_db), low, high, arguments.power_mw)


if __name__ == "__main__":
    try:
        main()
    except InputError as error:
        sys.exit(f"fom: {error}")
