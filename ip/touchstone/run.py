"""Touchstone files of the shipped amplifier at every corner and gain mode (make touchstone)."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "measure"))

import nf  # noqa: E402
import noiseparams  # noqa: E402
import nport  # noqa: E402
import touchstone  # noqa: E402
import wrdata  # noqa: E402
from wrdata import InputError  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_hot_rh", "ss_cold", "ff_cold")
MODES = {"high": 0, "low": 1}
MODE_TEXT = {"high": "high gain (low_gain at vss)", "low": "low gain (low_gain at vdd)"}
# excitations in port order: rfp, rfn, outp, outn
EXCITATIONS = ("vsp", "vsn", "vop", "von")
PORT_NAMES = ("rfp", "rfn", "outp", "outn")
SOURCES = 7
REFERENCE = 50.0
TREF = 290.0
REPORT_HZ = 2e9
# Both checks are exact for a linear network, so these leave room for the files' rounding alone.
AGREEMENT_DB = 0.01
RESIDUAL = 1e-4

LIB_LINE = '.lib "tabrix_corners.lib" tt'
MODE_LINE = ".param low_gain=0"
BENCH_INCLUDE = ".include ../netlist/tabrix.spice"


def substitute(text, old, new, what):
    if text.count(old) != 1:
        raise InputError(f"{what}: expected the line '{old}' exactly once")
    return text.replace(old, new)


def network_deck(text, corner, mode):
    text = substitute(text, LIB_LINE + "\n", f'.lib "tabrix_corners.lib" {corner}\n', "network deck")
    return substitute(text, MODE_LINE + "\n", f".param low_gain={MODES[mode]}\n", "network deck")


def bench_deck(text, corner, mode):
    """A bench of benches/ on the IP netlist at a corner of tabrix_corners.lib."""
    text = substitute(text, BENCH_INCLUDE + "\n",
                      f'.lib "tabrix_corners.lib" {corner}\n.include tabrix_ip.spice\n', "bench")
    return substitute(text, MODE_LINE + "\n", f".param low_gain={MODES[mode]}\n", "bench")


def read_ports(folder):
    """(frequency, single-ended S of rfp, rfn, outp, outn) from the four port runs."""
    frequency = None
    voltage, current = [], []
    names = [f"v{port}" for port in range(1, 5)] + [f"i{port}" for port in range(1, 5)]
    for excitation in EXCITATIONS:
        path = Path(folder) / f"port_{excitation}.txt"
        scale, columns = wrdata.read(path, "frequency", names)
        for name in names:
            wrdata.require_complex(path, name, columns[name])
        if frequency is None:
            frequency = scale
        elif not np.array_equal(scale, frequency):
            raise InputError(f"{path}: frequencies differ from port_{EXCITATIONS[0]}.txt")
        voltage.append(np.column_stack([columns[f"v{port}"] for port in range(1, 5)]))
        current.append(np.column_stack([columns[f"i{port}"] for port in range(1, 5)]))
    try:
        s = nport.s_from_ports(np.stack(voltage, axis=2), np.stack(current, axis=2), REFERENCE)
    except InputError as error:
        raise InputError(f"{folder}: {error}") from None
    return frequency, s


def read_sources(folder, count=SOURCES):
    """(frequency, differential source admittances (source, f), noise factors (source, f))."""
    frequency = None
    admittance, factor = [], []
    for source in range(1, count + 1):
        path = Path(folder) / f"source_{source}.txt"
        scale, columns = wrdata.read(path, "frequency", ["ndut", "hp2", "hn2", "zside"])
        for name in ("ndut", "hp2", "hn2"):
            wrdata.require_real(path, name, columns[name])
        zside = wrdata.require_complex(path, "zside", columns["zside"])
        if frequency is None:
            frequency = scale
        elif not np.array_equal(scale, frequency):
            raise InputError(f"{path}: frequencies differ from source_1.txt")
        if np.any(zside.real <= 0):
            raise InputError(f"{path}: source resistance is not positive")
        try:
            nf_db = nf.noise_figure_db(columns["ndut"], columns["hp2"], columns["hn2"], zside.real,
                                       TREF)
        except InputError as error:
            raise InputError(f"{path}: {error}") from None
        # each side carries half of the differential source impedance
        admittance.append(1.0 / (2.0 * zside))
        factor.append(10.0 ** (nf_db / 10.0))
    return frequency, np.array(admittance), np.array(factor)


def noise_parameters(admittance, factor):
    """(F_min, R_n, Y_opt, residual), one of each a frequency, from (source, f) tables."""
    fitted = [noiseparams.fit(admittance[:, point], factor[:, point])
              for point in range(admittance.shape[1])]
    return tuple(np.array(column) for column in zip(*fitted))


def read_bench_nf(path):
    frequency, columns = wrdata.read(path, "frequency", nf.COLUMNS)
    values = [wrdata.require_real(path, name, columns[name]) for name in nf.COLUMNS]
    return frequency, nf.noise_figure_db(*values, 50.0, TREF)


def read_bench_ac(path):
    """(frequency, gain in dB, S11 in dB) of the ac bench, outputs loaded by 150 fF alone."""
    frequency, columns = wrdata.read(path, "frequency", ["gain", "s11"])
    return (frequency, wrdata.require_real(path, "gain", columns["gain"]),
            wrdata.require_real(path, "s11", columns["s11"]))


def against_ac_bench(frequency, s, path):
    """Largest differences in dB of gain and S11 between the ac bench and the four-port put in the
    bench's place: ports 1 and 2 driven by +-0.5 V through 50 ohm, the outputs left open with their
    150 fF, and the input impedance taken from rfp's current alone, as the bench does."""
    bench_frequency, bench_gain, bench_match = read_bench_ac(path)
    voltage, current = nport.terminated(s, [0, 0, 1, 1], [0.5, -0.5, 0, 0] / (2 * np.sqrt(REFERENCE)),
                                        REFERENCE)
    port_in = voltage[:, 0] - voltage[:, 1]
    impedance = port_in / current[:, 0]
    match = nport.db((impedance - 2 * REFERENCE) / (impedance + 2 * REFERENCE))
    gain = nport.db((voltage[:, 2] - voltage[:, 3]) / port_in)
    differences = []
    for index, at in enumerate(bench_frequency):
        ours = int(np.argmin(np.abs(frequency - at)))
        if abs(frequency[ours] - at) < 1e-6 * at:
            differences += [abs(gain[ours] - bench_gain[index]), abs(match[ours] - bench_match[index])]
    if not differences:
        raise InputError(f"{path}: no frequency in common with the port runs")
    return max(differences)


def simulate(folder, deck):
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")})
    log = done.stdout + done.stderr
    (Path(folder) / (Path(deck).stem + ".log")).write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit status {done.returncode}"
        raise InputError(f"{folder}/{deck}: {detail}")


def point(frequency, values, at):
    index = int(np.argmin(np.abs(frequency - at)))
    if abs(frequency[index] - at) > 1e-6 * at:
        raise InputError(f"no point at {at:g} Hz")
    return values[index]


def write_and_check(folder, stem, four_port, two_port, s, f_min, rn, y_opt):
    touchstone.write(four_port, stem.with_suffix(".s4p"))
    touchstone.write(two_port, stem.with_suffix(".s2p"))
    _, four_read_back = touchstone.read_back(stem.with_suffix(".s4p"), four_port)
    shipped, two_read_back = touchstone.read_back(stem.with_suffix(".s2p"), two_port)

    # NF at 100 ohm from the fit and from the shipped file as skrf reads it, against the bench
    noise_frequency = shipped.noise_freq.f
    bench_frequency, bench_db = read_bench_nf(folder / "noise.txt")
    if not np.allclose(bench_frequency, noise_frequency, rtol=1e-9):
        raise InputError(f"{folder}: noise bench and source runs are on different frequencies")
    fit_db = noiseparams.db(noiseparams.factor_at(np.full(len(f_min), 1.0 / (2 * REFERENCE)),
                                                  f_min, rn, y_opt))
    _, file_db = touchstone.noise_figure_db(shipped, 2 * REFERENCE)
    agreement = max(np.max(np.abs(fit_db - bench_db)), np.max(np.abs(file_db - bench_db)))
    if agreement > AGREEMENT_DB:
        raise InputError(f"{folder}: NF at 100 ohm differs from the noise bench by "
                         f"{agreement:.3f} dB")

    ac_agreement = against_ac_bench(four_port.f, s, folder / "ac.txt")
    if ac_agreement > AGREEMENT_DB:
        raise InputError(f"{folder}: gain or S11 into 150 fF differs from the ac bench by "
                         f"{ac_agreement:.3f} dB")
    return max(four_read_back, two_read_back), agreement, ac_agreement, fit_db, bench_db


def run_one(ip, output, corner, mode):
    folder = output / "run" / f"{corner}_{mode}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for name in ("tabrix_ip.spice", "tabrix_corners.lib"):
        shutil.copy(ip / name, folder)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    here = Path(__file__).resolve().parent
    (folder / "network.sp").write_text(network_deck((here / "network.sp").read_text(), corner, mode))
    for bench in ("ac", "noise"):
        (folder / f"{bench}.sp").write_text(
            bench_deck((ROOT / "benches" / f"{bench}.sp").read_text(), corner, mode))
    for deck in ("network.sp", "ac.sp", "noise.sp"):
        simulate(folder, deck)

    frequency, s = read_ports(folder)
    noise_frequency, admittance, factor = read_sources(folder)
    f_min, rn, y_opt, residual = noise_parameters(admittance, factor)
    if residual.max() > RESIDUAL:
        raise InputError(f"{folder}: noise fit leaves {residual.max():.2e} of F")

    common = [f"Tabrix at corner {corner}, {MODE_TEXT[mode]}, 50 uA into ibias",
              "Generated by ip/touchstone/run.py (make touchstone) from build/ip/tabrix_ip.spice",
              "Outputs loaded by 150 fF per side inside the network"]
    four_port = touchstone.network(frequency, s, REFERENCE)
    two_port = touchstone.differential(four_port)
    touchstone.label(four_port, PORT_NAMES, common)
    touchstone.label(two_port, ("rfp - rfn", "outp - outn"),
                     common + ["Differential two-port S_dd against 100 ohm, from the .s4p",
                               "Noise parameters against a source at 290 K"])
    touchstone.add_noise(two_port, noise_frequency, f_min, rn, y_opt)

    # A file that fails a check is removed, so that build/touchstone holds checked files only.
    stem = output / f"tabrix_{corner}_{mode}"
    try:
        read_back, agreement, ac_agreement, fit_db, bench_db = write_and_check(
            folder, stem, four_port, two_port, s, f_min, rn, y_opt)
    except InputError:
        for suffix in (".s4p", ".s2p"):
            stem.with_suffix(suffix).unlink(missing_ok=True)
        raise

    dd = two_port.s
    open_gain = touchstone.open_voltage_gain(two_port)
    _, nfmin_db, _, _ = touchstone.noise_parameters(two_port)

    return {
        "corner": corner, "mode": mode,
        "s21dd_db": point(frequency, nport.db(dd[:, 1, 0]), REPORT_HZ),
        "s11dd_db": point(frequency, nport.db(dd[:, 0, 0]), REPORT_HZ),
        "s22dd_db": point(frequency, nport.db(dd[:, 1, 1]), REPORT_HZ),
        "gain_open_db": point(frequency, nport.db(open_gain), REPORT_HZ),
        "nfmin_db": point(noise_frequency, nfmin_db, REPORT_HZ),
        "nf100_fit_db": point(noise_frequency, fit_db, REPORT_HZ),
        "nf100_bench_db": point(noise_frequency, bench_db, REPORT_HZ),
        "nf100_bench_max_db": bench_db.max(),
        "agreement_db": agreement,
        "ac_agreement_db": ac_agreement,
        "residual": residual.max(),
        "read_back": read_back,
    }


COLUMNS = [("corner", "Corner", "{}"), ("mode", "Mode", "{}"),
           ("s21dd_db", "S21dd at 2 GHz (dB)", "{:.2f}"), ("s11dd_db", "S11dd at 2 GHz (dB)", "{:.2f}"),
           ("s22dd_db", "S22dd at 2 GHz (dB)", "{:.2f}"),
           ("gain_open_db", "Gain into 150 fF at 2 GHz (dB)", "{:.2f}"),
           ("nfmin_db", "NF_min at 2 GHz (dB)", "{:.2f}"),
           ("nf100_fit_db", "NF at 100 ohm, fit, 2 GHz (dB)", "{:.3f}"),
           ("nf100_bench_db", "NF at 100 ohm, noise bench, 2 GHz (dB)", "{:.3f}"),
           ("nf100_bench_max_db", "Noise bench NF, most over 1.0-2.5 GHz (dB)", "{:.2f}"),
           ("agreement_db", "NF at 100 ohm, fit and file against noise bench, largest difference (dB)",
            "{:.1e}"),
           ("ac_agreement_db", "Gain and S11 into 150 fF against ac bench, largest difference (dB)",
            "{:.1e}"),
           ("residual", "Fit residual, largest share of F", "{:.1e}"),
           ("read_back", "Files read back by skrf, largest difference in units of their rounding",
            "{:.2f}")]


def summary(rows):
    lines = ["| " + " | ".join(title for _, title, _ in COLUMNS) + " |",
             "|" + "---|" * len(COLUMNS)]
    for row in rows:
        lines.append("| " + " | ".join(form.format(row[key]) for key, _, form in COLUMNS) + " |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Touchstone files of the IP netlist.")
    parser.add_argument("ip", type=Path, help="folder with tabrix_ip.spice and tabrix_corners.lib")
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--corner", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--mode", nargs="+", choices=list(MODES), default=list(MODES))
    arguments = parser.parse_args()
    for name in ("tabrix_ip.spice", "tabrix_corners.lib"):
        if not (arguments.ip / name).is_file():
            raise InputError(f"{arguments.ip / name} is missing: run 'make ip'")
    if not shutil.which("ngspice"):
        raise InputError("ngspice is not on PATH")

    arguments.output.mkdir(parents=True, exist_ok=True)
    rows = []
    for corner in arguments.corner:
        for mode in arguments.mode:
            start = time.monotonic()
            rows.append(run_one(arguments.ip, arguments.output, corner, mode))
            print(f"{corner} {mode}: {time.monotonic() - start:.0f} s", flush=True)
    table = summary(rows)
    (arguments.output / "summary.md").write_text(table)
    print(table, end="")


if __name__ == "__main__":
    try:
        main()
    except InputError as error:
        sys.exit(f"touchstone: {error}")
