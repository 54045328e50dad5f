#!/usr/bin/env python3
"""Run the short benches at every corner of crossings/crossings.toml and write doc/crossings.md."""
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
BENCHES = ["ac", "noise", "stab", "headroom", "op"]
COLUMNS = [
    ("gain", "ac.gain_min_db", "Gain min (dB)"),
    ("s11", "ac.s11_max_db", "S11 max (dB)"),
    ("nf", "noise.nf_max_db", "NF max (dB)"),
    ("mu", "stab.mu_min", "mu min"),
    ("headroom", "headroom.headroom_min_v", "Headroom (V)"),
    (None, "op.i_m1_ma", "I(M1) (mA)"),
    (None, "op.i_m1_rdc_change_pct", "I(M1) at 0.3x (%)"),
    (None, "op.power_mw", "Power (mW)"),
]


def run(bench, corner):
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner],
                            cwd=ROOT, capture_output=True, text=True, timeout=1800)
    line = next((l for l in result.stdout.splitlines() if l.startswith(f"{bench} {corner}:")), None)
    if result.returncode != 0 or line is None or "error" in line.lower():
        sys.exit(f"crossings: {bench} at {corner} did not run: {(line or result.stdout + result.stderr).strip()}")
    figures = dict(pair.split("=") for pair in line.split(":", 1)[1].replace(" ", "").split(","))
    return {f"{bench}.{name}": float(value) for name, value in figures.items()}


def main():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    limits = {row["name"]: row for path in ("signoff/tabrix.limits.toml", "signoff/tabrix.toml")
              for row in tomllib.loads((ROOT / path).read_text()).get("spec", [])}
    rows, misses = [], []
    for corner in config["corner"]:
        name = corner["name"]
        values = {}
        for bench in BENCHES:
            values.update(run(bench, name))
        cells = []
        for row, figure, _ in COLUMNS:
            value = values[figure]
            text = f"{value:.2f}"
            if row:
                limit = limits[row]
                if ("min" in limit and value < limit["min"]) or ("max" in limit and value > limit["max"]):
                    text += " (misses)"
                    misses.append(f"{row} at {name}: {value:.2f}")
            cells.append(text)
        where = f"{corner['process']}, {corner['vdd']} V, {corner['temp']} C, poly {corner.get('res', 'typical')}"
        rows.append(f"| {name} | {where} | " + " | ".join(cells) + " |")
        print(rows[-1], flush=True)

    header = "| Crossing | Process, supply, temperature, poly | " + " | ".join(c[2] for c in COLUMNS) + " |"
    rule = "|" + "---|" * (len(COLUMNS) + 2)
    verdict = ("Every crossing meets the gain, S11, NF, mu and headroom rows." if not misses
               else "Misses: " + "; ".join(misses) + ".")
    text = f"""# Crossings

The signed-off corners pair slow devices with a hot or cold die and a fixed poly corner. These runs
cover the other crossings that the specification's ranges allow (1.71-1.89 V, -40 to 85 C, every
process and poly corner): slow and cold with low poly, fast and hot at 1.71 V with low and high poly,
poly against transistors at 27 C, and the skewed processes. Each is simulated with the drawn core's
capacitance-only extraction, as signoff/tabrix.toml has it, with the short benches ac, noise, stab,
headroom and op. I(M1) is read at the nominal coil
dc resistance, and its change at 0.3x of it. This page is written by crossings/run.py
(`make crossings`, configuration {CONFIG}).

{header}
{rule}
""" + "\n".join(rows) + f"\n\n{verdict}\n"
    (ROOT / "doc/crossings.md").write_text(text)


if __name__ == "__main__":
    main()
