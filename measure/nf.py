import argparse
import sys

import numpy as np

import wrdata
from wrdata import InputError

BOLTZMANN = 1.380649e-23
COLUMNS = ["ndut", "hp2", "hn2"]


def noise_figure_db(ndut, hp2, hn2, rsource, tref):
    gain = hp2 + hn2
    if np.any(gain <= 0.0):
        raise InputError("hp2 + hn2 is not positive at every point")
    if np.any(ndut < 0.0) or np.any(hp2 < 0.0) or np.any(hn2 < 0.0):
        raise InputError("negative power spectral density or |H|^2")
    factor = 1.0 + ndut / (4.0 * BOLTZMANN * tref * rsource * gain)
    return 10.0 * np.log10(factor)


def main():
    parser = argparse.ArgumentParser(description="Noise figure of a differential two-port.")
    parser.add_argument("file")
    parser.add_argument("--rsource", type=float, default=50.0, help="ohm per side")
    parser.add_argument("--tref", type=float, default=290.0, help="kelvin")
    parser.add_argument("--from", dest="low", type=float, default=1e9)
    parser.add_argument("--to", dest="high", type=float, default=2.5e9)
    arguments = parser.parse_args()
    if arguments.rsource <= 0 or arguments.tref <= 0:
        raise InputError("--rsource and --tref must be positive")
    if arguments.high < arguments.low:
        raise InputError("--to must not be below --from")

    path = arguments.file
    frequency, columns = wrdata.read(path, "frequency", COLUMNS)
    values = {name: wrdata.require_real(path, name, columns[name]) for name in COLUMNS}
    inside = (frequency >= arguments.low) & (frequency <= arguments.high)
    if not inside.any():
        raise InputError(f"{path}: no point between {arguments.low:.6g} and {arguments.high:.6g} Hz")
    try:
        nf_db = noise_figure_db(values["ndut"][inside], values["hp2"][inside],
                                values["hn2"][inside], arguments.rsource, arguments.tref)
    except InputError as error:
        raise InputError(f"{path}: {error}") from None
    worst = int(np.argmax(nf_db))
    wrdata.figure("nf_max_db", nf_db[worst])
    wrdata.figure("nf_max_freq_hz", frequency[inside][worst])
    wrdata.figure("nf_min_db", np.min(nf_db))


if __name__ == "__main__":
    try:
        main()
    except InputError as error:
        sys.exit(f"nf: {error}")
