"""Writes the plots in doc/plots from the benches' runs (make plots runs them first)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "measure"))

import loopgain
import mu
import nf
import wrdata

RUNS = ROOT / "build" / "signoff"
CORNERS = ["tt", "ss_hot", "ss_hot_rh", "ss_cold", "ff_cold"]


def amplifier():
    ac_file = RUNS / "tabrix.sim.ac" / "spec" / "ac" / "tt" / "ac.txt"
    noise_file = RUNS / "tabrix.sim.noise" / "spec" / "noise" / "tt" / "noise.txt"
    frequency, ac = wrdata.read(ac_file, "frequency", ["gain", "s11"])
    noise_frequency, noise = wrdata.read(noise_file, "frequency", nf.COLUMNS)
    nf_db = nf.noise_figure_db(noise["ndut"], noise["hp2"], noise["hn2"], 50.0, 290.0)

    figure, axes = plt.subplots(3, 1, figsize=(5, 6), sharex=True)
    axes[0].plot(frequency / 1e9, ac["gain"], color="tab:blue")
    axes[0].axhline(11, color="gray", linestyle="--")
    axes[0].set_ylabel("gain (dB)")
    axes[1].plot(noise_frequency / 1e9, nf_db, color="tab:red")
    axes[1].axhline(4, color="gray", linestyle="--")
    axes[1].set_ylabel("NF (dB)")
    axes[2].plot(frequency / 1e9, ac["s11"], color="tab:green")
    axes[2].axhline(-8, color="gray", linestyle="--")
    axes[2].set_ylabel("S11 (dB)")
    axes[2].set_xlabel("frequency (GHz)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    axes[0].set_title("Tabrix at tt, extracted core (dashed: specification limits)", fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(__file__).with_name("tabrix_tt.png"), dpi=80)


def mu_against_frequency(path):
    frequency, columns = wrdata.read(path, "frequency", mu.S_NAMES)
    s = [wrdata.require_complex(path, name, columns[name]) for name in mu.S_NAMES]
    return frequency, mu.edwards_sinsky_mu(*s)


def plot_mu():
    figure, axes = plt.subplots(1, 2, figsize=(7, 3), sharey=True)
    for corner in CORNERS:
        for axis, mode in zip(axes, ["dm", "cm"]):
            path = RUNS / "tabrix.sim.stab" / "spec" / "stab" / corner / f"stab_{mode}.txt"
            frequency, values = mu_against_frequency(path)
            axis.loglog(frequency, values, label=corner)
    for axis, mode in zip(axes, ["differential", "common mode"]):
        axis.axhline(1.0, color="gray", linestyle="--")
        axis.set_title(f"mu, {mode}, extracted core", fontsize=9)
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("mu")
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(Path(__file__).with_name("mu_corners.png"), dpi=80)


def bias_loop():
    figure, axes = plt.subplots(3, 1, figsize=(5, 7))
    for rdc, color in (("0.3", "tab:orange"), ("1.0", "tab:blue")):
        probe_file = RUNS / "tabrix.sim.loop" / "spec" / "loop" / f"tt_rdc_{rdc}" / "loop_probe.txt"
        frequency, loop = loopgain.read_probe(probe_file)
        label = f"dc resistance {rdc}x"
        axes[0].semilogx(frequency, 20 * np.log10(np.abs(loop)), color=color, label=label)
        axes[1].semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))), color=color)

        startup_file = (RUNS / "tabrix.sim.startup" / "spec" / "startup" / f"tt_rdc_{rdc}"
                        / "startup.txt")
        time, columns = wrdata.read(startup_file, "time", ["i(l.xdut.xtp.lp)"])
        axes[2].plot(time * 1e9, 1e3 * columns["i(l.xdut.xtp.lp)"], color=color)
    axes[0].axhline(0, color="gray", linestyle="--")
    axes[0].set_ylabel("|T| (dB)")
    axes[0].legend(fontsize=8)
    axes[1].axhline(-180, color="gray", linestyle="--")
    axes[1].set_ylabel("phase of T (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[2].set_ylabel("M1 current (mA)")
    axes[2].set_xlabel("time from the start of the supply ramp (ns)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    axes[0].set_title("Bias loop at tt, extracted core: loop gain at the gate of MJ, start-up",
                      fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(__file__).with_name("bias_loop_tt.png"), dpi=80)


def main():
    amplifier()
    bias_loop()
    plot_mu()


if __name__ == "__main__":
    try:
        main()
    except wrdata.InputError as error:
        sys.exit(f"make_plots: {error}")
