"""Writes doc/plots/changes_tt.png and doc/plots/p1db_tt.png from the record runs at tt."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import nf
import p1db
import wrdata

PLOTS = ROOT / "doc" / "plots"

# each from `signoff sim records/records.toml wide --corner tt ... --out build/records/NAME`
VARIANTS = [
    ("tabrix", "Tabrix", "black"),
    ("lossless_dc", "coils at Q = 1000, dc kept", "tab:blue"),
    ("nopads", "no input pads", "tab:green"),
    ("papercoils", "paper's coils (5.5/5.3 nH)", "tab:red"),
]


def variant_folder(name):
    """The one tt run of wide under build/records/NAME, whatever --at named its folder."""
    folders = sorted((ROOT / "build" / "records" / name / "spec" / "wide").glob("tt*"))
    if len(folders) != 1:
        raise wrdata.InputError(f"build/records/{name} holds {len(folders)} tt runs of wide, "
                                "not one")
    return folders[0]


def changes():
    figure, axes = plt.subplots(3, 1, figsize=(5.5, 7), sharex=True)
    for name, label, color in VARIANTS:
        folder = variant_folder(name)
        frequency, ac = wrdata.read(folder / "wide.txt", "frequency", ["gain", "insertion", "s11"])
        noise_frequency, noise = wrdata.read(folder / "noise.txt", "frequency", nf.COLUMNS)
        nf_db = nf.noise_figure_db(noise["ndut"], noise["hp2"], noise["hn2"], 50.0, 290.0)
        axes[0].plot(frequency / 1e9, ac["insertion"], color=color, label=label)
        if name == "tabrix":
            axes[0].plot(frequency / 1e9, ac["gain"], color=color, linestyle=":",
                         label="Tabrix, port to output")
        axes[1].plot(frequency / 1e9, ac["s11"], color=color)
        axes[2].plot(noise_frequency / 1e9, nf_db, color=color)
    axes[0].set_ylabel("gain (dB)")
    axes[0].set_ylim(5, 22)
    axes[0].legend(fontsize=7, loc="lower center")
    axes[1].axhline(-8, color="gray", linestyle="--")
    axes[1].set_ylabel("S11 (dB)")
    axes[1].set_ylim(-30, 0)
    axes[2].axhline(4, color="gray", linestyle="--")
    axes[2].set_ylabel("NF (dB)")
    axes[2].set_ylim(0, 8)
    axes[2].set_xlabel("frequency (GHz)")
    axes[2].set_xlim(0.2, 6)
    for axis in axes:
        axis.axvspan(1.0, 2.5, color="gray", alpha=0.12)
        axis.grid(True, alpha=0.3)
    axes[0].set_title("tt, extracted core; gain from the EMF, 2 V(out)/V(EMF), unless dotted",
                      fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOTS / "changes_tt.png", dpi=80)


def compression():
    """Both modes, from make records (build/records/p1db and p1db_low_gain)."""
    figure, axis = plt.subplots(figsize=(5, 3))
    runs = (("high gain", ROOT / "build" / "records" / "p1db" / "spec" / "p1db" / "tt", "tab:blue"),
            ("low gain", ROOT / "build" / "records" / "p1db_low_gain" / "spec" / "p1db" / "tt_low_gain_1.0",
             "tab:orange"))
    for mode, folder, color in runs:
        files = sorted(folder.glob("p1db*.txt"))
        if not files:
            raise wrdata.InputError(f"{folder}: no p1db records (make records)")
        levels = sorted(p1db.level(path, 2e9, 10, 100.0) for path in files)
        small, point = p1db.compression_point(levels, 1.0)
        power = np.array([level[0] for level in levels])
        gain = np.array([level[1] for level in levels])
        axis.plot(power, gain, "o-", color=color, label=f"{mode}: {point:.1f} dBm")
        axis.axhline(small - 1.0, color=color, linestyle="--", linewidth=0.8)
        axis.axvline(point, color=color, linestyle=":")
    axis.set_xlabel("available input power at 2.0 GHz (dBm)")
    axis.set_ylabel("V(out)/V(EMF) (dB)")
    axis.set_title("1 dB compression, tt, capacitance-only cells", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(PLOTS / "p1db_tt.png", dpi=80)


def main():
    changes()
    compression()


if __name__ == "__main__":
    try:
        main()
    except wrdata.InputError as error:
        sys.exit(f"plots: {error}")
