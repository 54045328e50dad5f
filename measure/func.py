import argparse
import math
import sys

import numpy as np

import wrdata
from wrdata import InputError

RINGDOWN_MIN_DB = 20.0
KICK_MIN_V = 1e-3
BASELINE_S = 2e-9
PEAK_S = 1e-9
COLUMNS = ["v(outp)", "v(outn)", "v(rfp)", "v(rfn)", "i(vdd)"]


class Record:
    def __init__(self, path):
        self.path = path
        self.time, columns = wrdata.read(path, "time", COLUMNS)
        self.columns = {name: wrdata.require_real(path, name, values)
                        for name, values in columns.items()}
        self.step = wrdata.uniform_step(path, self.time)

    def select(self, start, stop, what, include_stop=True):
        slack = 1e-3 * self.step
        if start < self.time[0] - slack or stop > self.time[-1] + slack:
            raise InputError(
                f"{self.path}: {what} [{start:.6g}, {stop:.6g}] s is outside the record"
                f" [{self.time[0]:.6g}, {self.time[-1]:.6g}] s")
        upper = self.time <= stop + slack if include_stop else self.time < stop - slack
        mask = (self.time >= start - slack) & upper
        if np.count_nonzero(mask) < 2:
            raise InputError(f"{self.path}: {what} holds fewer than 2 samples")
        return mask


def power_mw(record, vdd, start, stop):
    if stop <= start:
        raise InputError("--power-to must be after --power-from")
    mask = record.select(start, stop, "power window")
    return vdd * np.mean(-record.columns["i(vdd)"][mask]) * 1e3


def peaks(record, signal, kick, ring_window, what):
    """First and remaining peak of |signal - baseline| after a kick."""
    baseline = np.mean(signal[record.select(kick - BASELINE_S, kick, f"{what} baseline",
                                            include_stop=False)])
    response = np.abs(signal - baseline)
    first = np.max(response[record.select(kick, kick + PEAK_S, f"{what} response")])
    start = kick + ring_window
    remaining = np.max(response[record.select(start, start + PEAK_S, f"{what} ring window")])
    return first, remaining


def ratio_db(record, first, remaining, what):
    if remaining == 0.0:
        raise InputError(f"{record.path}: {what}: output exactly flat after the ring window")
    return 20.0 * math.log10(first / remaining)


def kick_ringdown_db(record, signal, kick, ring_window, what):
    first, remaining = peaks(record, signal, kick, ring_window, what)
    if first < KICK_MIN_V:
        raise InputError(
            f"{record.path}: {what}: first peak {first:.3g} V is under 1 mV,"
            " the kick did not reach the output")
    return ratio_db(record, first, remaining, what)


def ringdowns(record, kick_dm, kick_cm, ring_window):
    if ring_window < PEAK_S:
        raise InputError("--ring-window must be at least 1 ns")
    outp = record.columns["v(outp)"]
    outn = record.columns["v(outn)"]
    differential = outp - outn
    dm = kick_ringdown_db(record, differential, kick_dm, ring_window, "dm kick")
    cm_cm = kick_ringdown_db(record, (outp + outn) / 2.0, kick_cm, ring_window, "cm kick")
    first, remaining = peaks(record, differential, kick_cm, ring_window,
                             "cm kick differential")
    # a balanced circuit converts almost nothing to dm: read it only once it is measurable,
    # and hold a sub-mV first peak at 1 mV so growth still reads as a failure
    if max(first, remaining) < KICK_MIN_V:
        print(f"cm kick: differential response under 1 mV, common-mode {cm_cm:.2f} dB")
        return dm, cm_cm
    cm_dm = ratio_db(record, max(first, KICK_MIN_V), remaining, "cm kick differential")
    print(f"cm kick: common-mode {cm_cm:.2f} dB, differential {cm_dm:.2f} dB")
    return dm, min(cm_cm, cm_dm)


def tone_window(record, tone_start, resolution, stop=None):
    """The last whole window of the tone that ends before `stop` (default: the record's end)."""
    count = wrdata.whole_samples(record.path, 1.0 / resolution, record.step, "spur window")
    slack = 1e-3 * record.step
    if stop is None:
        end = len(record.time) - 1
    else:
        found = np.flatnonzero(np.abs(record.time - stop) <= slack)
        if len(found) != 1:
            raise InputError(f"{record.path}: --tone-stop {stop:.6g} s is no sample of the record")
        end = int(found[0])
    if count > end or record.time[end - count] < tone_start - slack:
        raise InputError(
            f"{record.path}: tone part after {tone_start:.6g} s is shorter than"
            f" one {1.0 / resolution:.6g} s window")
    return slice(end - count, end), count


def spectrum(record, window, positive, negative):
    return np.fft.rfft(record.columns[positive][window] - record.columns[negative][window])


def bin_index(frequency, resolution, what):
    ratio = frequency / resolution
    if abs(ratio - round(ratio)) > 1e-6 * max(1.0, ratio):
        raise InputError(f"{what} {frequency:.6g} Hz is not on the {resolution:.6g} Hz grid")
    return round(ratio)


def worst_spur(record, output, count, tone, spur_from, spur_to, resolution):
    if tone <= 0 or spur_from <= 0 or spur_to <= spur_from:
        raise InputError("need 0 < --spur-from < --spur-to and a positive --tone")
    tone_bin = bin_index(tone, resolution, "--tone")
    low = max(1, math.ceil(spur_from / resolution - 1e-6))
    high = math.floor(spur_to / resolution + 1e-6)
    if 2 * max(high, tone_bin) >= count:
        raise InputError(
            f"{record.path}: sample rate {1.0 / record.step:.6g} Hz too low for"
            f" --spur-to {spur_to:.6g} Hz")
    bins = np.array([k for k in range(low, high + 1) if k % tone_bin != 0])
    if len(bins) == 0:
        raise InputError("no spur bins left between --spur-from and --spur-to")
    tone_level = abs(output[tone_bin])
    if tone_level == 0.0:
        raise InputError(f"{record.path}: no tone at {tone:.6g} Hz in the output")
    levels = np.abs(output[bins])
    worst = int(np.argmax(levels))
    if levels[worst] == 0.0:
        raise InputError(f"{record.path}: output spectrum is exactly empty outside the tone")
    return 20.0 * math.log10(levels[worst] / tone_level), bins[worst] * resolution, tone_bin


def tone_gain(record, window, count, arguments):
    """(gain in dB, worst spur in dBc, its frequency) of the tone in one window."""
    output = spectrum(record, window, "v(outp)", "v(outn)")
    spur_dbc, spur_hz, tone_bin = worst_spur(record, output, count, arguments.tone,
                                             arguments.spur_from, arguments.spur_to,
                                             arguments.resolution)
    source = spectrum(record, window, "v(rfp)", "v(rfn)")
    if abs(source[tone_bin]) == 0.0:
        raise InputError(f"{record.path}: no tone at {arguments.tone:.6g} Hz at the input")
    return 20.0 * math.log10(abs(output[tone_bin]) / abs(source[tone_bin])), spur_dbc, spur_hz


def main():
    parser = argparse.ArgumentParser(
        description="Supply power, kick ring-downs, spurs and tone gain from one transient.")
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--kick-dm", type=float, required=True)
    parser.add_argument("--kick-cm", type=float, required=True)
    parser.add_argument("--tone-start", type=float, required=True)
    parser.add_argument("--power-from", type=float, required=True)
    parser.add_argument("--power-to", type=float, required=True)
    parser.add_argument("--tone-stop", type=float,
                        help="end of the high-gain tone window (default: the record's end)")
    parser.add_argument("--low-gain-from", type=float,
                        help="low_gain is settled at vdd from here; the record's last window is low gain")
    parser.add_argument("--tone", type=float, default=2.0e9)
    parser.add_argument("--ring-window", type=float, default=5e-9)
    parser.add_argument("--spur-floor-dbc", type=float, default=-40.0)
    parser.add_argument("--spur-from", type=float, default=10e6)
    parser.add_argument("--spur-to", type=float, default=20e9)
    parser.add_argument("--resolution", type=float, default=10e6)
    arguments = parser.parse_args()
    if arguments.resolution <= 0:
        raise InputError("--resolution must be positive")
    if arguments.low_gain_from is not None:
        if arguments.tone_stop is None:
            raise InputError("--low-gain-from needs --tone-stop, the end of the high-gain tone")
        if arguments.low_gain_from < arguments.tone_stop:
            raise InputError("--low-gain-from must not be before --tone-stop")

    record = Record(arguments.file)
    wrdata.figure("power_mw", power_mw(record, arguments.vdd, arguments.power_from,
                                       arguments.power_to))

    dm_db, cm_db = ringdowns(record, arguments.kick_dm, arguments.kick_cm,
                             arguments.ring_window)
    window, count = tone_window(record, arguments.tone_start, arguments.resolution,
                                arguments.tone_stop)
    gain_db, spur_dbc, spur_hz = tone_gain(record, window, count, arguments)
    low = None
    if arguments.low_gain_from is not None:
        low_window, _ = tone_window(record, arguments.low_gain_from, arguments.resolution)
        low = tone_gain(record, low_window, count, arguments)

    wrdata.figure("ringdown_dm_db", dm_db)
    wrdata.figure("ringdown_cm_db", cm_db)
    wrdata.figure("worst_spur_dbc", spur_dbc)
    wrdata.figure("worst_spur_freq_hz", spur_hz)
    if low is not None:
        wrdata.figure("worst_spur_low_dbc", low[1])
        wrdata.figure("worst_spur_low_freq_hz", low[2])
    reasons = []
    if dm_db < RINGDOWN_MIN_DB:
        reasons.append(f"dm ring-down {dm_db:.2f} dB is under {RINGDOWN_MIN_DB:g} dB")
    if cm_db < RINGDOWN_MIN_DB:
        reasons.append(f"cm ring-down {cm_db:.2f} dB is under {RINGDOWN_MIN_DB:g} dB")
    high_reasons = list(reasons)
    if spur_dbc > arguments.spur_floor_dbc:
        high_reasons.append(f"spur {spur_dbc:.2f} dBc at {spur_hz:.6g} Hz is above"
                            f" the {arguments.spur_floor_dbc:g} dBc floor")
    for reason in high_reasons:
        print(f"no gain reading: {reason}")
    if not high_reasons:
        wrdata.figure("gain_tran_db", gain_db)
    if low is None:
        return
    low_reasons = list(reasons)
    if low[1] > arguments.spur_floor_dbc:
        low_reasons.append(f"low-gain spur {low[1]:.2f} dBc at {low[2]:.6g} Hz is above"
                           f" the {arguments.spur_floor_dbc:g} dBc floor")
    # the ring-downs stop both readings and are printed once, above
    for reason in low_reasons[len(reasons):]:
        print(f"no low-gain reading: {reason}")
    if not low_reasons:
        wrdata.figure("gain_tran_low_db", low[0])
        if not high_reasons:
            wrdata.figure("gain_tran_step_db", gain_db - low[0])


if __name__ == "__main__":
    try:
        main()
    except InputError as error:
        sys.exit(f"func: {error}")
