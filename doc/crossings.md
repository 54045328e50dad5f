# Crossings

The signed-off corners pair slow devices with a hot or cold die and a fixed poly corner. These runs
cover the other crossings that the specification's ranges allow (1.71-1.89 V, -40 to 85 C, every
process and poly corner): slow and cold with low poly, fast and hot at 1.71 V with low and high poly,
poly against transistors at 27 C, and the skewed processes. Each is simulated on the schematic with
the short benches ac, noise, stab, headroom and op (`make crossings`, configuration crossings/crossings.toml); I(M1) is read at
the nominal coil dc resistance, and its change at 0.3x of it.

| Crossing | Process, supply, temperature, poly | Gain min (dB) | S11 max (dB) | NF max (dB) | mu min | Headroom (V) | I(M1) (mA) | I(M1) at 0.3x (%) | Power (mW) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_rl | ss, 1.71 V, -40 C, poly low | 17.37 | -10.25 | 2.24 | 1.50 | 0.23 | 2.87 | 5.68 | 15.72 |
| ff_hot_rl | ff, 1.71 V, 85 C, poly low | 15.31 | -11.08 | 3.42 | 1.44 | 0.24 | 2.84 | 7.32 | 15.81 |
| ff_hot_rh | ff, 1.71 V, 85 C, poly high | 16.98 | -10.52 | 3.20 | 1.39 | 0.25 | 2.64 | 6.95 | 14.73 |
| ff_rh | ff, 1.8 V, 27 C, poly high | 17.62 | -10.31 | 2.62 | 1.44 | 0.33 | 2.73 | 6.84 | 15.96 |
| ss_rl | ss, 1.8 V, 27 C, poly low | 16.89 | -10.53 | 2.90 | 1.45 | 0.26 | 3.02 | 5.65 | 17.34 |
| sf | sf, 1.8 V, 27 C, poly typical | 17.56 | -11.12 | 2.78 | 1.45 | 0.37 | 2.70 | 5.84 | 15.99 |
| fs | fs, 1.8 V, 27 C, poly typical | 17.74 | -9.82 | 2.69 | 1.44 | 0.20 | 3.06 | 6.23 | 17.34 |

Every crossing meets the gain, S11, NF, mu and headroom rows.
