"""Writes the plots in doc/plots from the benches' runs (make plots runs them first), or the named ones."""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "measure"))

import ip3
import loopgain
import mu
import nf
import powerdown
import wrdata

RUNS = ROOT / "build" / "signoff"
CORNERS = ["tt", "ss_hot", "ss_hot_rh", "ss_cold", "ff_cold"]


def amplifier():
    figure, axes = plt.subplots(3, 1, figsize=(5, 6.5), sharex=True)
    for corner in CORNERS:
        ac_file = RUNS / "tabrix.sim.ac" / "spec" / "ac" / corner / "ac.txt"
        noise_file = RUNS / "tabrix.sim.noise" / "spec" / "noise" / corner / "noise.txt"
        frequency, ac = wrdata.read(ac_file, "frequency", ["gain", "s11"])
        noise_frequency, noise = wrdata.read(noise_file, "frequency", nf.COLUMNS)
        nf_db = nf.noise_figure_db(noise["ndut"], noise["hp2"], noise["hn2"], 50.0, 290.0)
        axes[0].plot(frequency / 1e9, ac["gain"], label=corner)
        axes[1].plot(noise_frequency / 1e9, nf_db)
        axes[2].plot(frequency / 1e9, ac["s11"])
    for axis, limit, label in zip(axes, (11, 4, -8), ("gain (dB)", "NF (dB)", "S11 (dB)")):
        axis.axhline(limit, color="gray", linestyle="--")
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=7, ncol=3)
    axes[2].set_xlabel("frequency (GHz)")
    axes[0].set_title("Tabrix at every corner, extracted core (dashed: specification limits)",
                      fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(__file__).with_name("tabrix_corners.png"), dpi=80)


def two_tones():
    path = RUNS / "tabrix.sim.ip3" / "spec" / "ip3" / "tt" / "ip3.txt"
    f1, f2, pin_dbm, periods = 2.40e9, 2.44e9, -30.0, 2
    figures = ip3.measure(path, f1, f2, pin_dbm, periods)

    # the window that measure/ip3.py reads: whole beat periods ending at the last sample
    time, columns = wrdata.read(path, "time", ["v(outp)", "v(outn)"])
    step = wrdata.uniform_step(path, time)
    beat = math.gcd(round(f1), round(f2))
    count = wrdata.whole_samples(path, periods / beat, step, "window")
    differential = (columns["v(outp)"] - columns["v(outn)"])[-count - 1:-1]
    spectrum = 2.0 * np.abs(np.fft.rfft(differential)) / count
    frequency = np.fft.rfftfreq(count, step)
    level = 20.0 * np.log10(np.maximum(spectrum, 1e-12))

    marks = {"f1": f1, "f2": f2, "2f1-f2": 2 * f1 - f2, "2f2-f1": 2 * f2 - f1}
    figure, axes = plt.subplots(2, 1, figsize=(5, 5.5))
    wide = frequency <= 10e9
    axes[0].plot(frequency[wide] / 1e9, level[wide], color="tab:blue", linewidth=0.8)
    axes[0].set_xlabel("frequency (GHz)")
    near = (frequency >= 2.26e9) & (frequency <= 2.58e9)
    axes[1].vlines(frequency[near] / 1e9, -200, level[near], color="tab:blue")
    for name, where in marks.items():
        index = int(round(where / frequency[1]))
        color = "tab:green" if name.startswith("f") else "tab:red"
        axes[1].plot(frequency[index] / 1e9, level[index], "o", color=color)
        axes[1].annotate(f"{name}\n{level[index]:.1f}", (frequency[index] / 1e9, level[index]),
                         textcoords="offset points", xytext=(0, 6), ha="center", fontsize=7)
    axes[1].set_ylim(np.min(level[near]) - 5, np.max(level[near]) + 20)
    axes[1].set_xlabel("frequency (GHz)")
    for axis in axes:
        axis.set_ylabel("outp - outn (dBV)")
        axis.grid(True, alpha=0.3)
    axes[0].set_title(f"Two tones of {pin_dbm:.0f} dBm at tt, extracted core: "
                      f"IIP3 {figures['iip3_dbm']:+.2f} dBm", fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(__file__).with_name("ip3_tt.png"), dpi=80)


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


def power_down():
    figure, axes = plt.subplots(2, 1, figsize=(5, 5.5))
    names = ["i(l.xdut.xtp.lp)", "i(vdd)", "v(pd)"]
    for corner in CORNERS:
        path = RUNS / "tabrix.sim.powerdown" / "spec" / "powerdown" / corner / "powerdown.txt"
        time, columns = wrdata.read(path, "time", names)
        # means over 100 ns, because trapezoidal integration rings on i(vdd) around the leakage
        edges = np.arange(time[0], time[-1], 100e-9)
        means = [powerdown.mean_between(time, -columns["i(vdd)"], a, a + 100e-9) for a in edges]
        axes[0].semilogy((edges + 50e-9) * 1e6, np.array(means) * 1e6, label=corner,
                         linewidth=0.8)

        # time from the falling edge of power_down, at half of vdd
        control = columns["v(pd)"]
        half = np.max(control) / 2
        fall = np.flatnonzero((control[:-1] >= half) & (control[1:] < half))[0]
        start = time[fall] + (control[fall] - half) / (control[fall] - control[fall + 1]) * (
            time[fall + 1] - time[fall])
        after = (time >= start - 50e-9) & (time <= start + 1.5e-6)
        axes[1].plot((time[after] - start) * 1e9, 1e3 * columns["i(l.xdut.xtp.lp)"][after],
                     label=corner)
    axes[0].axhline(10, color="gray", linestyle="--")
    axes[0].set_ylabel("current into vdd,\n100 ns means (uA)")
    axes[0].set_xlabel("time (us); power_down high from 0.1 to 10.2 us")
    axes[0].legend(fontsize=7, ncol=3)
    axes[1].axvline(1000, color="gray", linestyle="--")
    axes[1].set_ylabel("M1 current (mA)")
    axes[1].set_xlabel("time from power_down falling (ns)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    axes[0].set_title("Power-down and wake-up at every corner, capacitance-only cells",
                      fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(__file__).with_name("powerdown_corners.png"), dpi=80)


def modes():
    """Gain, NF and S11 in both modes from the last `signoff run signoff/tabrix.toml`: tt as a
    line, the span of the five corners shaded."""
    spec = RUNS / "tabrix" / "spec"
    figure, axes = plt.subplots(3, 1, figsize=(5, 6.5), sharex=True)
    for mode, suffix, color in (("high gain", "", "tab:blue"), ("low gain", "_low_gain_1", "tab:orange")):
        curves = {"gain": [], "nf": [], "s11": []}
        for corner in CORNERS:
            frequency, ac = wrdata.read(spec / "ac" / f"{corner}{suffix}" / "ac.txt", "frequency", ["gain", "s11"])
            noise_frequency, noise = wrdata.read(spec / "noise" / f"{corner}{suffix}" / "noise.txt", "frequency",
                                                 nf.COLUMNS)
            curves["gain"].append(ac["gain"])
            curves["s11"].append(ac["s11"])
            curves["nf"].append(nf.noise_figure_db(noise["ndut"], noise["hp2"], noise["hn2"], 50.0, 290.0))
        for axis, name, scale in zip(axes, ("gain", "nf", "s11"), (frequency, noise_frequency, frequency)):
            values = np.array(curves[name])
            axis.fill_between(scale / 1e9, values.min(axis=0), values.max(axis=0), color=color, alpha=0.25)
            axis.plot(scale / 1e9, values[0], color=color, label=f"{mode}, tt")
    for axis, label in zip(axes, ("gain (dB)", "NF (dB)", "S11 (dB)")):
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    axes[2].axhline(-8, color="gray", linestyle="--")
    axes[0].legend(fontsize=7)
    axes[2].set_xlabel("frequency (GHz)")
    axes[0].set_title("Both modes, capacitance-only cells (band: the five corners)", fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(__file__).with_name("modes.png"), dpi=80)


PLOTS = {"amplifier": amplifier, "mu": plot_mu, "bias_loop": bias_loop, "ip3": two_tones,
         "powerdown": power_down, "modes": modes}


def main():
    names = sys.argv[1:] or list(PLOTS)
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        raise wrdata.InputError(f"no plot named {', '.join(unknown)} (plots: {', '.join(PLOTS)})")
    for name in names:
        PLOTS[name]()


if __name__ == "__main__":
    try:
        main()
    except wrdata.InputError as error:
        sys.exit(f"make_plots: {error}")
