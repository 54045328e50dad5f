# Design notes

Each entry is a failure met while bringing up the first cut at typical, with its cause and the fix we kept.
Figures come from schematic runs (`signoff sim signoff/tabrix.toml BENCH --corner C`) unless stated.

## Circuit

**Follower gate bias too tall.** The first vbg stack (one follower finger over one sink finger, both
nfet_01v8 with 2 um fingers) sat at 1.58 V, so the PMOS mirror that feeds it had 0.22 V across it and left
triode. The follower current came out at 0.96 mA instead of 1.5 mA. Narrow sky130 devices have a high
threshold. We moved the followers and sinks to nfet_01v8_lvt with 4 um and 8 um fingers and widened the
PMOS mirror to 20 um. vbg is now 1.31 V at tt and the mirror keeps 0.2 V or more at ss_cold.

**Noise figure high at 1 GHz.** With L_P = 15 nH and R_L = 200 ohm the first deck read 3.79 dB at 1 GHz
against 2.77 dB at 2.5 GHz. The input resonance sat at 1.75 GHz, and the primary's loss resistor (fixed
by Q = 8 at 2 GHz) has a low parallel resistance at 1 GHz. We raised L_P to 19 nH to move the resonance
down and raised R_L to about 270 ohm (res_generic_po 4 um x 22 um). The 1 GHz figure fell to 3.1 dB.

**NF at ss_hot and S11 at ss_cold pull against each other.** Four attempts, all at the five locked corners:

| Attempt | M1 | L_S | NF ss_hot | S11 worst | Headroom ss_hot_rh | Result |
|---|---|---|---|---|---|---|
| 1 | 60 x 1.5 um | 15.2 nH | 4.10 dB | -10.6 dB (tt, ss_hot, ff_cold) | 0.12 V | NF missed |
| 2 | 66 x 1.5 um (3.3 mA) | 15.2 nH | 3.95 dB | -9.8 dB (tt, ss_hot, ff_cold) | 0.07 V | headroom missed |
| 3 | 60 x 2 um | 13 nH | 3.81 dB | -7.79 dB (ss_cold) | 0.14 V | S11 missed |
| 4 | 60 x 1.75 um | 14 nH | 3.93 dB | -8.70 dB (ss_cold) | 0.13 V | all met, thin margins |
| 4b | as 4, loads 8 um x 44 um, 30 fF on x | 14 nH | 3.96 dB | -9.04 dB (ss_cold) | 0.14 V | all met, kept |

More g_m lowers the noise but pushes Re(Z_in) down at the cold corner, where it falls to about 66 ohm
(differential) at 1.6 GHz with 2 um fingers. Attempt 4b is the first cut. At tt it holds every budget margin, but at the corners the margins of
2 dB on S11 and 0.4 dB on NF are not met yet and belong to the corners work.

**Attempt 3 looked clean on the reference netlist.** The reference netlist we used for the sweep had its
junction areas computed for the older 1.5 um fingers, so it passed S11 at ss_cold. The netlist from the
schematic, whose ad/as/pd/ps follow W and nf, showed the real source capacitance and missed by 0.2 dB.
We now sweep only on netlists made from the schematics.

**Gate resistance of M1.** With 5 um fingers contacted at one end the gate poly adds about 20 ohm in
series with each M1 gate. The noise bench with 20 ohm in place of the estimate read 3.23 dB at tt and
4.14 dB at ss_hot, against 3.01 and 3.93 dB with it (attempt 4), so the long fingers alone would miss the nf row. The kit's MOS models carry no gate resistance, so the schematic
holds it as a noisy resistor computed from the finger geometry (48 ohm/square, W_f/L squares, one-end
contact, 60 fingers: 2.6 ohm with 1.75 um fingers). tests/test_core_netlist.py checks that it stays there.

## Benches and simulation

**Deep n-well junction model stalls the ramp.** The kit's parasitic pw2dn diode (model diodeint) on each
follower's isolated p-well stopped the supply-ramp transient near vdd = 1 V with "timestep too small".
Smaller steps and rshunt did not help. Gear integration did, but its numerical damping would hide the
ringing that the func bench looks for. We replaced the diode by its junction capacitance at the
operating point (50 fF from outp to vdd, estimated). The deep n-well itself stays in the layout plan.

**Slow start-up.** The 50 uA reference charges about 9 pF on vb (both C_G through R_G, plus the vb
decoupling), so the bias takes about 350 ns to settle after the ramp. The first func bench read power
at 150-250 ns (3.9 mW) and saw the output common mode still drifting at the CM kick, which read as an
11 dB ring-down. The bench now reads power at 450-550 ns, kicks at 550 and 580 ns and starts the tone
at 620 ns.

**DC blocks that cannot charge.** With 100 nF DC blocks the func bench's source nodes stayed near ground
through the whole run (8 us time constant), so M1 saw extra source conductance and the supply drew
9.9 mA against 8.9 mA at the operating point. The func bench uses 50 pF blocks, which charge in 4 ns.
Benches that start from an operating point keep 100 nF.

**Expressions in hsa mode.** `pi` is not defined in parameter expressions under ngbehavior=hsa, so the
coil loss resistors failed to evaluate. The models write 2 pi as a number.

**Plots after a noise analysis.** The noise analysis takes over the name of the next AC plot, and the
plot current after it is the integrated one. The noise bench records each plot's name from `$curplot`,
reaches vectors as `{$name}.vector`, and steps back with `setplot previous` to the spectra.

**CM-to-DM set by the loads.** With 4 um x 22 um loads the worst of 300 mismatch samples read -33.2 dB,
inside the row but 3 dB short of the -36 dB budget. The res_generic_po mismatch (12 % over the square
root of the area in um^2, 1.3 % here) dominates. Loads of 8 um x 44 um read -37.6 dB. We also raised the
wiring estimate on x from 10 to 30 fF for half the longer resistor's poly capacitance.

**Single-point AC sweeps.** `meas ac ... find ... at=` fails as out of interval on a one-point sweep, so
cmdm sweeps three points around 2.4 GHz.

## Layout

**PMOS gate contacts too close to the diffusion.** The first script placed every gate strap's poly
contact 0.23 um from the diffusion, which passes for NMOS (0.19 um) but not for PMOS, where Magic asks
for 0.235 um (licon.9 with the p+ implant's enclosure). We moved the straps of every device out by
0.01 um.

**Drawn drains cost S11.** The drawn core read -8.69 dB S11 at ss_cold against -9.51 dB on the
schematic. Taking single parasitics out of the extracted netlist showed the drain-to-gate wiring
(5.4 fF a side, mostly li contacts beside the gate poly) as the cause. Moving the upper groups' gate
wires off the drains changed it by 0.03 dB only, so the figure stands; the row (-8 dB) still holds.
