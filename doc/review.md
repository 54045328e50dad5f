# Review findings: tests, runs and results

One line for each finding of the plan's review (R1-R10). The findings themselves, with their failing
cases and fixes, are in doc/design_review.rst. Every figure here is from the schematic (no layout is
drawn yet). "CI run" means `signoff run signoff/tabrix.toml`; "sim" means
`signoff sim signoff/tabrix.toml BENCH --corner C`, both at the committed design.

| # | Test or run | Result |
|---|---|---|
| R1 | headroom bench, own row `headroom` (least V_DS - V_DSsat of all 12 transistors under the two IIP3 tones, at least 0.1 V), every corner in the CI run | Met at all five corners. Least 0.118 V at ss_cold (PMOS mirror XMP2); 0.144 V at ss_hot_rh (M1A); 0.311 V at tt. The follower is AC-coupled through C_B and sits in a deep n-well with its body on its source. |
| R2 | ac prints `gain_x_1g6_db` (port to x) beside `gain_x_est` = g_m(1+A)R_L from the operating point; sim ac at each corner | Not within 1 dB: 20.0 dB against 22.2 dB at tt, and 1.3-2.8 dB apart over the corners. The estimate leaves out g_ds, the secondary's 24 ohm loss and the pad and bondwire network between the port and sp, so the model must carry them. The model's known-answer test belongs to the model, which is not built yet. |
| R3 | ac prints `rin_1g6_ohm`, Re(Z_in) differential at 1.6 GHz; sim ac at each corner | tt 86.3, ss_hot 93.3, ss_hot_rh 86.2, ss_cold 74.6, ff_cold 86.1 ohm (target 100 ohm). M1 is 0.18 um long. |
| R4 | the five locked corners in the CI run | Run. The crossings outside CI (ff with res high, slow and cold against fast and hot at low supply) are not run yet and stand in signoff/pending as `crossings`. |
| R5 | cm_to_dm row, every one of 300 mismatch samples at tt in the CI run; tests/test_cmdm.py runs the cmdm deck on a stand-in with known unequal gains (0.5 and 0.45 in both orders: -26.02 dB; opposite gains: 0 dB) | Worst of 300 samples -37.6 dB, so met with the budget's 6 dB margin. The test passes. |
| R6 | func bench: DM and CM current kicks of 100 fC must ring down 20 dB in 5 ns, and no spur above -40 dBc from 10 MHz to 20 GHz, or no gain is printed; tests/test_func.py checks the ring-down and spur measures on synthetic signals | At every corner: DM ring-down 45.6-48.3 dB, CM 55.3-63.1 dB, worst spur -63.3 dBc (ss_hot_rh), gain printed. The budget n k |i_LS/i_d| <= 0.8 is not computed yet. |
| R7 | noise bench makes the source resistors noiseless and measure/nf.py adds 4 k 290 R \|H\|^2; tests/test_nf.py runs a 50 ohm source into 50 ohm through ngspice and nf.py at 27, 85 and -40 C | Reads F = 1 + T/290: 3.09, 3.49 and 2.56 dB. The review's 3.44 dB at 85 C is an arithmetic slip, since 1 + 358.15/290 gives 3.49 dB. |
| R8 | sim ac, noise and stab at tt with the winding capacitances at 0.5x, 1x and 2x (`--at winding=0.5,1,2`) | See the table below. mu stays at or above 1.21, so the budget of 1.1 at 2x holds. S11 moves from -10.5 to -9.6 dB. |
| R9 | tests/test_lumped.py: 1 mA AC into s1 of the xfmr model gives +jwM x 1 mA across p1-p2 (within 1 %); ac's Re(Z_in) | The test passes. Re(Z_in) at 1.6 GHz is 86.3 ohm differential at tt, not the 15 ohm of reversed dots. |
| R10 | func gain is DFT V(outp,outn) over DFT V(rfp,rfn) at 2.0 GHz over the same whole periods; compared with ac's `gain_2g_db` | tt: 19.275 dB (func) against 19.272 dB (ac), 0.003 dB apart. Within 0.01 dB at every corner. |

## Winding capacitance sensitivity (R8), tt, schematic

| Winding capacitance | Gain min | S11 max | Re(Z_in) 1.6 GHz | NF max | mu min |
|---|---|---|---|---|---|
| 0.5x | 18.36 dB | -10.47 dB | 92.3 ohm | 3.027 dB | 1.216 |
| 1x | 18.33 dB | -10.07 dB | 86.3 ohm | 3.028 dB | 1.222 |
| 2x | 18.18 dB | -9.62 dB | 77.2 ohm | 3.046 dB | 1.231 |

Runs: sim ac, noise and stab at tt with `--at winding=0.5,1,2`.
