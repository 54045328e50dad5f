# Crossings

The signed-off corners pair slow devices with a hot or cold die and a fixed poly corner. These runs
cover the other crossings that the specification's ranges allow (1.71-1.89 V, -40 to 85 C, every
process and poly corner): slow and cold with low poly, fast and hot at 1.71 V with low and high poly,
poly against transistors at 27 C, and the skewed processes. Each is simulated with the drawn core's
capacitance-only extraction, as signoff/tabrix.toml has it, with the short benches ac, noise, stab,
headroom and op. I(M1) is read at the nominal coil
dc resistance, and its change at 0.3x of it. This page is written by crossings/run.py
(`make crossings`, configuration crossings/crossings.toml).

| Crossing | Process, supply, temperature, poly | Gain min (dB) | S11 max (dB) | NF max (dB) | mu min | Headroom (V) | I(M1) (mA) | I(M1) at 0.3x (%) | Power (mW) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_rl | ss, 1.71 V, -40 C, poly low | 17.41 | -8.48 | 2.21 | 1.50 | 0.24 | 2.73 | 5.71 | 15.20 |
| ff_hot_rl | ff, 1.71 V, 85 C, poly low | 15.45 | -9.08 | 3.33 | 1.44 | 0.24 | 2.94 | 7.47 | 16.18 |
| ff_hot_rh | ff, 1.71 V, 85 C, poly high | 17.04 | -8.88 | 3.13 | 1.39 | 0.25 | 2.72 | 7.06 | 15.04 |
| ff_rh | ff, 1.8 V, 27 C, poly high | 17.71 | -8.60 | 2.54 | 1.44 | 0.33 | 2.83 | 6.97 | 16.33 |
| ss_rl | ss, 1.8 V, 27 C, poly low | 16.93 | -8.75 | 2.87 | 1.45 | 0.26 | 2.89 | 5.67 | 16.85 |
| sf | sf, 1.8 V, 27 C, poly typical | 17.82 | -9.13 | 2.67 | 1.45 | 0.36 | 2.92 | 6.01 | 16.79 |
| fs | fs, 1.8 V, 27 C, poly typical | 17.71 | -8.38 | 2.68 | 1.44 | 0.21 | 2.84 | 6.21 | 16.52 |

Every crossing meets the gain, S11, NF, mu and headroom rows.
