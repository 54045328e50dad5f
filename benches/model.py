"""Tabrix model: calibrate model/tabrix.va from block benches, then set it against the transistors."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import ip3  # noqa: E402
import modelfit  # noqa: E402
import nf  # noqa: E402
import viewband  # noqa: E402
import wrdata  # noqa: E402
from command_bench import measures, read_texts, required, run_ngspice, top_values  # noqa: E402
from wrdata import InputError  # noqa: E402

BENCHES = ROOT / "benches"
TOP_INCLUDES = ".include header.spice\n.include cells.spice\n.include tabrix.spice\n"
CARD = "tabrix_card"
CHECK_FIGURES = ["gain_2g_db", "gain_min_db", "s11_max_db"]

# The model's IM2 and IM3 lie 60-80 dB under the tones, so its runs are solved tighter.
MODEL_TOP = """\
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.subckt tabrix rfp rfn outp outn ibias low_gain power_down vdd vss
ndut rfp rfn outp outn low_gain vss {card}
.ends tabrix
"""


def deck_parameters(path, names):
    """Values of `.param name=value` lines in a deck, so that a script and its deck agree."""
    text = Path(path).read_text()
    values = {}
    for name in names:
        match = re.search(rf"^\.param\b.*\b{name}\s*=\s*([0-9.eE+-]+)([a-zA-Z]*)", text, re.MULTILINE)
        if not match:
            raise InputError(f"{path}: no '.param {name}=' line")
        scale = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "g": 1e9, "meg": 1e6, "k": 1e3}
        unit = match.group(2).lower()
        if unit not in scale:
            raise InputError(f"{path}: cannot read the unit '{unit}' of {name}")
        values[name] = float(match.group(1)) * scale[unit]
    return values


def compile_model(source, folder):
    """Compiles the Verilog-A model into the run folder, so that every run uses its own source."""
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "tabrix.osdi"
    try:
        done = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True,
                              timeout=300)
    except FileNotFoundError:
        raise InputError("openvaf is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise InputError("openvaf ran past 5 minutes") from None
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise InputError(f"openvaf could not compile {source} (see {folder / 'openvaf.log'})")
    return target


class Run:
    """One ngspice run folder with the signoff header, the cells and one deck."""

    def __init__(self, folder, header, cells, osdi):
        self.folder = folder
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(header)
        (folder / "cells.spice").write_text(cells)
        shutil.copyfile(osdi, folder / "tabrix.osdi")

    def write(self, name, text):
        (self.folder / name).write_text(text)

    def deck(self, name, text=None):
        (self.folder / name).write_text((BENCHES / name).read_text() if text is None else text)
        log = Path(name).stem + ".log"
        run_ngspice(self.folder, name, log)
        return self.folder / log

    def two_tone(self):
        """benches/ip3.sp on this folder's tabrix.spice (model or transistors); writes ip3.txt."""
        text = (BENCHES / "ip3.sp").read_text()
        edits = ((".include ../netlist/tabrix.spice\n", TOP_INCLUDES),
                 (".control\n", ".control\npre_osdi tabrix.osdi\n"))
        for old, new in edits:
            if text.count(old) != 1:
                raise InputError(f"benches/ip3.sp: expected one '{old.strip()}' line")
            text = text.replace(old, new)
        self.deck("ip3.sp", text)
        return self.folder / "ip3.txt"


def calibrate(run):
    passives = "".join(f".include {ROOT / 'models' / name}\n" for name in ("xfmr.spice", "bondwire.spice"))
    run.write("passives.spice", passives)
    run.deck("model_blocks.sp")
    core, residual = modelfit.core_parameters(run.folder)
    buffer, buffer_output = modelfit.buffer_parameters(run.folder)
    noise = modelfit.noise_parameters(run.folder, buffer_output)
    parameters = {**core, **buffer, **noise, **modelfit.shunt_parameters(run.folder)}
    tones = deck_parameters(BENCHES / "model_half.sp", ["tone", "btone", "f1", "f2", "window"])
    run.deck("model_half.sp")
    terms = modelfit.half_terms(run.folder / "half.txt", tones["f1"], tones["f2"], tones["tone"],
                                tones["window"], core["aneg"])
    terms.update(modelfit.buffer_terms(run.folder / "buffer_tones.txt", tones["f1"], tones["f2"],
                                       tones["btone"], tones["window"], buffer["gbo"], buffer["cbo"]))
    parameters.update({name: terms[name] for name in ("a2p", "a2n", "a3p", "a3n", "b2p", "b2n", "b3p", "b3n")})
    return parameters, residual


LOW_GAIN_OFF = ".param low_gain=0\n"


def check(run, top_text, records, low_gain=False):
    """Gain, match and noise figure of one view (model or transistors), in high or low gain; with
    records, IIP3 too."""
    run.write("tabrix.spice", top_text)
    text = (BENCHES / "model_ac.sp").read_text()
    if text.count(LOW_GAIN_OFF) != 1:
        raise InputError("benches/model_ac.sp: expected one '.param low_gain=0' line")
    log = run.deck("model_ac.sp", text.replace(LOW_GAIN_OFF, ".param low_gain=1\n") if low_gain else text)
    figures = measures(log, CHECK_FIGURES)
    frequency, columns = wrdata.read(run.folder / "check_noise.txt", "frequency", nf.COLUMNS)
    noise_db = nf.noise_figure_db(columns["ndut"], columns["hp2"], columns["hn2"], 50.0, 290.0)
    figures["nf_max_db"] = float(max(noise_db))
    if records:
        figures["iip3_dbm"] = ip3.measure(run.two_tone(), 2.40e9, 2.44e9, -30.0, 2)["iip3_dbm"]
    return figures


def add_run_arguments(parser):
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--model", default=str(ROOT / "model" / "tabrix.va"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))


def run_factory(arguments):
    """(folder, run) where run(name) makes a run folder with the header, the cells and the
    model compiled once for this bench."""
    folder = Path(required(arguments.dir, "SIGNOFF_DIR (or --dir)"))
    texts = read_texts({name: required(getattr(arguments, name), f"SIGNOFF_{name.upper()} (or --{name})")
                        for name in ("header", "netlist")})
    osdi = compile_model(Path(arguments.model), folder)

    def run(name):
        return Run(folder / name, texts["header"], texts["netlist"], osdi)

    return folder, run


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    add_run_arguments(parser)
    parser.add_argument("--top", default=str(ROOT / "netlist" / "tabrix.spice"))
    parser.add_argument("--records", choices=["yes", "no"],
                        help="also NF, S11 and IIP3 of both views (default: at the tt corner)")
    arguments = parser.parse_args()

    folder, run = run_factory(arguments)
    if arguments.records is None:
        records = os.environ.get("SIGNOFF_CORNER") == "tt"
    else:
        records = arguments.records == "yes"

    parameters, residual = calibrate(run("blocks"))
    card = modelfit.model_card(CARD, parameters)
    (folder / "model_card.spice").write_text(card)
    model_top = MODEL_TOP.format(card=CARD) + card
    top = Path(arguments.top).resolve()
    values = top_values(top)
    transistor_top = f".include {top}\n" + "".join(f".param {name}={value}\n" for name, value in values)

    model_run = run("model")
    model = check(model_run, model_top, records)
    transistor_run = run("transistors")
    transistors = check(transistor_run, transistor_top, records)
    band = viewband.band_errors(model_run.folder, transistor_run.folder)

    wrdata.figure("gain_error_db", abs(model["gain_2g_db"] - transistors["gain_2g_db"]))
    wrdata.figure("model_gain_2g_db", model["gain_2g_db"])
    wrdata.figure("transistor_gain_2g_db", transistors["gain_2g_db"])
    wrdata.figure("fit_residual_ms", residual * 1e3)
    for name, value in band.items():
        wrdata.figure(name, value)

    # low gain: the same checks with the shunt switched in on both views
    model_low_run = run("model_low_gain")
    model_low = check(model_low_run, model_top, False, low_gain=True)
    transistor_low_run = run("transistors_low_gain")
    transistors_low = check(transistor_low_run, transistor_top, False, low_gain=True)
    band_low = viewband.band_errors(model_low_run.folder, transistor_low_run.folder)
    wrdata.figure("low_gain_gain_error_db", abs(model_low["gain_2g_db"] - transistors_low["gain_2g_db"]))
    wrdata.figure("low_gain_model_gain_2g_db", model_low["gain_2g_db"])
    wrdata.figure("low_gain_transistor_gain_2g_db", transistors_low["gain_2g_db"])
    for name, value in band_low.items():
        wrdata.figure(f"low_gain_{name}", value)
    if records:
        for name in ("gain_min_db", "s11_max_db", "nf_max_db", "iip3_dbm"):
            wrdata.figure(f"model_{name}", model[name])
            wrdata.figure(f"transistor_{name}", transistors[name])


if __name__ == "__main__":
    try:
        main()
    except InputError as error:
        sys.exit(f"model: {error}")
