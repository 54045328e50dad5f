"""Writes doc/plots/tabrix_tt.png from the ac and noise benches' tt runs (run 'make benches' first)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "measure"))

import nf
import wrdata

RUNS = ROOT / "build" / "signoff"


def main():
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
    axes[0].set_title("Tabrix at tt, schematic (dashed: specification limits)", fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(__file__).with_name("tabrix_tt.png"), dpi=80)


if __name__ == "__main__":
    try:
        main()
    except wrdata.InputError as error:
        sys.exit(f"make_plots: {error}")
