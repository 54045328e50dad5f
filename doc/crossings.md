# Crossings

The signed-off corners pair slow devices with a hot or cold die and a fixed poly corner. These runs
cover the other crossings that the specification's ranges allow (1.71-1.89 V, -40 to 85 C, every
process and poly corner): slow and cold with low poly, fast and hot at 1.71 V with low and high poly,
poly against transistors at 27 C, and the skewed processes. Each is simulated on the schematic with
the short benches ac, noise, stab and op (`make crossings`, configuration crossings/crossings.toml); I(M1) is read at
the nominal coil dc resistance, and its change at 0.3x of it.

| Crossing | Process, supply, temperature, poly | Gain min (dB) | S11 max (dB) | NF max (dB) | mu min | I(M1) (mA) | I(M1) at 0.3x (%) | Power (mW) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_rl | ss, 1.71 V, -40 C, poly low | 17.37 | -10.25 | 2.24 | 1.50 | 2.88 | 4.47 | 15.29 |
| ff_hot_rl | ff, 1.71 V, 85 C, poly low | 15.30 | -11.09 | 3.42 | 1.44 | 2.82 | 6.88 | 15.32 |
| ff_hot_rh | ff, 1.71 V, 85 C, poly high | 16.97 | -10.55 | 3.21 | 1.39 | 2.61 | 6.60 | 14.35 |
| ff_rh | ff, 1.8 V, 27 C, poly high | 17.61 | -10.33 | 2.62 | 1.44 | 2.70 | 6.01 | 15.55 |
| ss_rl | ss, 1.8 V, 27 C, poly low | 16.88 | -10.53 | 2.90 | 1.45 | 3.02 | 4.67 | 16.86 |
| sf | sf, 1.8 V, 27 C, poly typical | 17.54 | -11.14 | 2.79 | 1.45 | 2.68 | 4.95 | 15.54 |
| fs | fs, 1.8 V, 27 C, poly typical | 17.74 | -9.82 | 2.69 | 1.44 | 3.05 | 5.26 | 16.90 |

Every crossing meets the gain, S11, NF and mu rows.
