# Tabrix datasheet

Tabrix is a differential common-gate low-noise amplifier for the receive path of a 1.0-2.5 GHz
multi-standard radio, built on SKY130 with its 1.8 V devices. It ports CG LNA-1 of "Two CMOS
Dual-Feedback Common-Gate Low-Noise Amplifiers With Wideband Input and Noise Matching" (IEEE
Transactions on Microwave Theory and Techniques, 2013). The input pair is matched to a 100 ohm
differential source through two feedback loops, which lets us pick M1's g_m for noise rather than for
the match. A source-follower buffer drives the next stage, the switch gates of a passive mixer, which
we take as 150 fF per side.

## Design

```
 rfp ─ bondwire ─ esd_pad ─ sp ─┬──────────── S  M1A  D ─ dp ─ xfmr s1→s2 ─ xp ─┬─ R_LA ─ vdd
                                xfmr p1→p2    G ← R_GA ← vb                     ├─ C_BA ─ follower A ─ outp ─ 150 fF
                                (to vss)      G of M1A ← C_GA ← sn (cross-coupling)
 rfn ─ mirror image: sn, M1B (gate from sp through C_GB), dn, xn, R_LB, C_BB, outn
 ibias ─ PMOS mirror ─ replica of one M1 finger, its source held at mean(sp, sn) by an error amplifier ─ vb
 ibias ─ PMOS mirror ─ vbg ─ follower replica in the buffer ─ follower gates; sinks are 400 ohm poly
```

The signal enters at the sources of M1A and M1B. Each input sees the primary of its transformer
(L_P to vss, which carries M1's bias current) in parallel with the source of M1, so the input
admittance is that of eq. (4) of the paper:

    Y_in = g_m (1 + A)(1 - n k) + s C_gs + 1 / (s L_P)

**Capacitor cross-coupling (negative feedback).** The gate of M1A is driven from sn, the opposite
input, through C_GA, and the gate of M1B from sp through C_GB. The gate then swings against the
source, so V_GS is (1 + A) times the input and the pair's transconductance is boosted to g_m (1 + A).
With C_G about 40 times C_gg, A is 0.87 at 1.6 GHz (record gainx, schematic). The boost also divides
M1's share of the noise factor by (1 + A), eq. (5). R_GA and R_GB bring the dc gate bias from vb.

**Transformer feedback (positive, shunt-series).** M1's drain current flows through the secondary
L_S on its way to the load R_L, and the secondary is coupled to the primary at the source with the
dots at sp and dp. The drain current therefore induces a voltage at the source that adds to the input,
which scales the input conductance by (1 - n k) and the noise terms of eq. (5) by (1 - n k) and
(1 - n k)^2. Here n = sqrt(L_S / L_P) = sqrt(14 / 19) = 0.86 and k = 0.65, so n k = 0.56. It must stay
below one for stability, and since it comes from the coil geometry it does not move with process,
supply or temperature. Per side, g_m (1 + A)(1 - n k) = 25.0 mS x 1.87 x 0.44 = 20.7 mS, close to the
20 mS of a 50 ohm half-circuit. Reversing the dots gives (1 + n k), which is the planted fault
`xfmr_dots_reversed` (caught by the S11 row).

**Series peaking.** L_S also sits between M1's drain capacitance and the load node x, where R_L and
the buffer's input capacitance hang. With them it forms the third-order response Z_N(s) of eq. (6),
which lifts the gain towards the top of the band. On the extracted core the gain from the port to the
output rises from 17.8 dB at 1.0 GHz to a peak of 20.7 dB at 3.5 GHz (record wide).

L_P resonates with the capacitance at sp (C_gs, the pad, the winding) in the lower part of the band,
and S11 has its null at 1.2 GHz. The bias holds M1's current whatever the primary's dc resistance. A replica
finger of M1 is fed 50 uA, and an error amplifier holds its source at the mean of V(sp) and V(sn),
sensed through 9.6 k poly resistors that draw no dc current (doc/bias-loop.md).

### Sizes

| Element | Tabrix | CG LNA-1 (paper, Table I) |
|---|---|---|
| M1A, M1B | nfet_01v8, 60 fingers x 1.75 um = 105 um, L = 0.18 um; 2.88 mA, g_m 25.0 mS (record m1, schematic) | 80 um / 0.18 um; 6 mA for the pair, g_m 30 mS |
| C_GA, C_GB | cap_mim_m3_1, 45 um x 45 um (about 4 pF) | 6 pF |
| R_GA, R_GB | res_generic_po, 1 um x 120 um (about 5.8 kohm) | 3 kohm |
| R_LA, R_LB | res_generic_po, 8 um x 44 um (267 ohm at tt) | 180 ohm |
| L_P, L_S, k | 19 nH, 14 nH, 0.65; Q = 8 at 2 GHz (29.8 and 22.0 ohm) | 5.5 nH, 5.3 nH, 0.65 |
| Winding capacitance | 5 fF/nH to substrate, 20 fF between windings | from EM simulation |
| Bondwire | 1.0 nH, Q = 8 at 2 GHz | about 0.8 nH |
| Input pad | 200 fF per side at tt (kit ESD diodes and pad metal), see Corner dependences | not given |
| C_BA, C_BB | cap_mim_m3_1, 22 um x 22 um (about 1 pF) | 4 pF |
| Followers | nfet_01v8_lvt, 30 fingers x 4 um, L = 0.15 um, body on source | buffer M3A-M6A, 40 um and 55 um / 0.18 um, 4 mA |
| Follower sinks | res_generic_po, 4 um x 33 um (about 400 ohm) | |
| Bias | 50 uA reference, replica of one M1 finger, error amplifier, PMOS mirrors | not shown |

The pair takes 2 x 2.88 mA, and the remaining 3.5 mA of the 9.25 mA supply current feeds the
followers and the bias (record dc). The transformer and the bondwire are lumped models in
models/, whose loss resistors make noise, and they are kept outside the drawn core.

## Operating conditions

| Condition | Min | Typical | Max | Unit |
|---|---|---|---|---|
| Supply, vdd | 1.71 | 1.80 | 1.89 | V |
| Temperature | -40 | 27 | 85 | C |
| Reference current into ibias | | 50 | | uA |
| Source | | 100 ohm differential, dc-blocked | | |
| Load on each output | | 150 fF | | |
| Primary's dc resistance, as a fraction of its 2 GHz loss (29.8 ohm) | 0.3 | | 1.0 | |

The inputs must be dc-blocked, because each one sits on its primary at M1's current times the
primary's dc resistance. Over 0.3x to 1.0x of that resistance the bias holds M1's current within
10 % (the bias_hold row). Far below the range the loop runs out. With the coils made lossless (record
wide_lossless, below) the primary drops 0.8 mV, while the replica's source cannot go below 50 uA
times R0 and stays at 17 mV, so M1's current rises by 19 %.

## Pins

DC levels come from the operating point of the extracted core (record dc), at tt and as the least
and largest values over the five corners (tt, ss_hot, ss_hot_rh, ss_cold, ff_cold).

| Pin | Direction | DC at tt | Over the corners | Description |
|---|---|---|---|---|
| rfp, rfn | in | 0.086 V | 0.078-0.095 V | RF input at the package side of the bondwires, from 50 ohm per side through dc blocks |
| outp, outn | out | 0.623 V | 0.535-0.733 V | follower outputs, for 150 fF per side |
| ibias | in | 0.955 V | 0.933-0.981 V | 50 uA reference current into a diode-connected nmos |
| vdd | supply | 1.80 V | 1.71-1.89 V | 9.25 mA at tt, 8.45-10.09 mA over the corners |
| vss | supply | 0 V | | ground |

Inner nodes, from the same runs:

| Node | DC at tt | Over the corners | Description |
|---|---|---|---|
| sp, sn | 0.086 V | 0.078-0.095 V | sources of M1A, M1B (equal to rfp, rfn at dc) |
| dp, dn | 0.963 V | 0.761-1.119 V | drains of M1A, M1B |
| xp, xn | 1.026 V | 0.821-1.189 V | load nodes, inputs of the buffer |
| vb | 0.985 V | 0.974-1.029 V | gate bias of the pair |
| vbg | 1.280 V | 1.149-1.426 V | gate bias of the followers |
| M1 current | 2.88 mA | 2.61-3.18 mA | per side |
| Supply power | 16.66 mW | 14.45-19.06 mW | ibias included |

## Results at the corners

`make tables` (doc/tables.py) writes these tables from the values.csv of one run of
signoff/tabrix.toml and one of signoff/core.toml, which are named under the tables. The sign-off
figures are those of `signoff run` on both configurations. The core is the extracted layout, with
wire resistance for the core_nf row (signoff/core.toml) and capacitance only for the rest
(signoff/tabrix.toml), because the transient benches would take hours on the RC netlist. The buffer
and the pads are schematics, which is why signoff prints the rows of signoff/tabrix.toml as "met on
the schematic", and the coils and bondwires are lumped models. Where a row also runs at 0.3x and 1.0x
of the coils' dc resistance, the cell holds the worse of the two. A mismatch row whose run drew fewer
samples than the row asks for shows the count beside its figure.

On the RC extraction the noise figure is 0.1-0.15 dB higher at every corner, from the resistance of
the input pair's gate and source wiring, and S11 is a few tenths of a dB better. doc/layout.md holds
the table of `make rc` (ac, noise, stab, cmdm and model on the RC core at every corner).

<!-- results: generated by doc/tables.py -->
| Row | Limit | tt | ss_hot | ss_hot_rh | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| Voltage gain, input port to buffer output, least over 1.0-2.5 GHz | >= 11 dB | 17.77 | 16.43 | 18.36 | 19.46 | 17.22 |
| Noise figure from .noise, most over 1.0-2.5 GHz | <= 4.0 dB | 2.67 | 3.47 | 3.24 | 2.04 | 2.05 |
| Differential input reflection against 100 ohm, most over 1.0-2.5 GHz | <= -8 dB | -8.72 | -8.95 | -8.97 | -8.21 | -8.61 |
| Stability factor mu, least of differential and common mode over 10 MHz-20 GHz | >= 1.0 | 1.45 | 1.40 | 1.36 | 1.45 | 1.58 |
| Whole amplifier in transient from a supply ramp: 2.0 GHz tone gain | >= 11 dB | 18.92 | 17.60 | 19.03 | 20.47 | 18.68 |
| Verilog-A model against the transistors: gain at 2 GHz, same corner | <= 1.0 dB | 0.04 | 0.04 | 0.05 | 0.05 | 0.02 |
| Bias loop phase margin, least over every 0 dB crossing, at the coils' least and largest dc resistance | >= 45 deg | 92.50 | 93.98 | 93.14 | 91.81 | 92.20 |
| Bias loop gain margin, least over every -180 degree crossing, at the coils' least and largest dc resistance | >= 10 dB | 31.90 | 31.65 | 33.69 | 32.52 | 30.17 |
| Start-up of the self-biased bias loop: M1 current within 1% of its final value after the supply ramp | <= 800 ns | 548 | 510 | 664 | 657 | 445 |
| Start-up: supply current within 1% of its final value after the supply ramp | <= 800 ns | 561 | 515 | 683 | 676 | 453 |
| Least V_DS - V_DSsat over every transistor under the two IIP3 tones, coil dc drops included | >= 0.1 V | 0.30 | 0.19 | 0.13 | 0.22 | 0.39 |
| Change of M1's current as the coils' dc resistance falls from 1.0x to 0.3x of their 2 GHz loss | within +-10 % | 6.05 | 5.92 | 5.89 | 5.57 | 7.81 |
| Largest gain difference between the model and the transistors over 1.0-2.5 GHz | <= 0.5 dB | 0.14 | 0.15 | 0.21 | 0.16 | 0.08 |
| Largest NF difference between the model and the transistors over 1.0-2.5 GHz | <= 0.3 dB | 0.15 | 0.16 | 0.15 | 0.13 | 0.19 |
| Noise figure of the drawn core with its lumped transformers, bondwires and pads, loaded by the buffer, most over 1.0-2.5 GHz | <= 4.0 dB | 2.81 | 3.60 | 3.39 | 2.16 | 2.16 |

Rows held at tt alone:

| Row | Limit | tt |
|---|---|---|
| Common-mode input to differential output at 2.4 GHz, every one of 300 mismatch samples (the worst of 300 lies near 3 sigma) | <= -30 dB | -38.83 |
| IIP3, two tones at 2.40 and 2.44 GHz | >= -10 dBm | 1.18 |
| Supply power, ibias included, settled transient | <= 20 mW | 16.65 |
| Whole amplifier in transient from a supply ramp: 2.0 GHz tone gain, typical | >= 11 dB | 18.92 |
| Noise figure, most over 1.0-2.5 GHz (stretch) | <= 3.0 dB | 2.67 |
| IIP2 on the model with each mismatch sample's imbalance, every one of 300 samples, so the worst lies near the 3-sigma imbalance (stretch) | >= 30 dBm | 30.44 |

Figures from build/signoff/tabrix/spec/values.csv and build/signoff/core/spec/values.csv.
<!-- end results -->

The IIP2 row is a model figure: benches/iip2.py runs the model calibrated on the extracted core,
sample by sample.

## Matching of the input network

The amplifier passes common mode at about -1 dB, so any imbalance between the two inputs' pads and
bondwires turns into differential output. The row holds the conversion under -30 dB over 300
samples of the transistors' mismatch, with identical pads and bondwires. With the input network
unbalanced on purpose (record cmdm on the record top, capacitance-only extracted core, tt), the
conversion reads:

| Imbalance | On rfp's side | On rfn's side |
|---|---|---|
| none, no mismatch | -56.3 dB | |
| pad 5 fF larger (2.5 %) | -37.7 dB | -36.5 dB |
| pad 10 fF larger (5 %) | -31.4 dB | -30.8 dB |
| bondwire 5 % larger | -38.5 dB | -38.3 dB |
| pad 5 fF larger, worst of 300 mismatch samples | | -33.0 dB |

The pad is the sensitive part. The two pads of the input must match within 5 fF (2.5 %), which keeps
the worst of 300 mismatch samples at -33.0 dB, and the bondwires within 5 %. A 10 fF difference
alone comes within 1 dB of the row. Runs: `signoff sim records/records.toml cmdm --corner tt
--samples 0 --at pad_p=1e-14` (pad_p, pad_n in farads, bond_p, bond_n as multiples of 1 nH), and
`--samples 300 --at pad_n=5e-15` for the last line.

## Corner dependences

Two parts of the input network depend on the corner in ways that the tables above do not show. The
pad's capacitance changes with the corner and is simulated at each one. The loss of the coils and
bondwires would rise with temperature, but the models hold it fixed unless they are told otherwise.

**Input pad.** Each pad is two of the kit's ESD diodes (diode_pw2nd_05v5 to vss and
diode_pd2nw_05v5 to vdd, 70 um^2 each) and 73 fF of pad metal. The diodes' junction capacitance moves
with the process corner, the temperature and, for the diode to vdd, the supply, so the 200 fF of the
Sizes table is the tt value. The record pad reads one pad on its schematic at 2 GHz, biased at
0.086 V (the inputs' dc level at tt) and at 0.078 V and 0.095 V (the ends of their range over the
corners, see Pins).

| Corner | Pad at 0.086 V | Pad over 0.078-0.095 V |
|---|---|---|
| tt (1.80 V, 27 C) | 199.8 fF | 199.4-200.2 fF |
| ss_hot (1.71 V, 85 C) | 221.0 fF | 220.5-221.5 fF |
| ss_hot_rh (1.71 V, 85 C) | 221.0 fF | 220.5-221.5 fF |
| ss_cold (1.71 V, -40 C) | 209.6 fF | 209.2-209.9 fF |
| ff_cold (1.89 V, -40 C) | 177.2 fF | 176.9-177.4 fF |

The pad holds no poly resistor, so ss_hot and ss_hot_rh read the same. Every bench simulates the
esd_pad schematic with the kit's models of its corner, so each figure in the tables above already
carries the pad's value at that corner. Run: `signoff sim records/records.toml pad --corner
tt,ss_hot,ss_hot_rh,ss_cold,ff_cold --samples 0`.

**Coil and bondwire loss.** The loss resistors in models/xfmr.spice and models/bondwire.spice have
no temperature coefficient, so their Q of 8 holds at every temperature, while the metal of a real
winding or wire is more resistive when hot. Both models take tc1 (per K, from 27 C) on every loss
resistor, 0 by default, and the record top passes its parameter metal_tc to both transformers and
both bondwires. At 0.003 per K, close to aluminium, the loss at 85 C is 1.174 times that at 27 C.
The record wide at ss_hot, on the record top with the core's capacitance-only extraction (the buffer
and the pads are schematics), gives:

| Figure at ss_hot, record wide | metal_tc = 0 (the models' default) | metal_tc = 0.003 per K |
|---|---|---|
| NF, most over 1.0-2.5 GHz | 3.47 dB | 3.60 dB |
| NF, least over 1.0-2.5 GHz | 2.91 dB | 2.97 dB |
| Port gain, least over 1.0-2.5 GHz | 16.43 dB | 16.26 dB |
| Gain from the EMF, 1.0-2.5 GHz | 15.31-16.92 dB | 15.20-16.78 dB |
| S11, most over 1.0-2.5 GHz | -8.85 dB | -9.06 dB |
| M1 current | 2.82 mA | 2.79 mA |

A metal coefficient costs 0.13 dB of NF and 0.17 dB of gain at ss_hot, and both rows keep a wide
margin (at most 4.0 dB and at least 11 dB). The primary's dc resistance rises with its loss, and
M1's current falls by 1.2 %. At tt the coefficient changes nothing, since the losses are given at
27 C. At -40 C the same coefficient would lower the loss by 20 %, so at ss_cold and ff_cold the
models overstate the loss. Runs: `signoff sim records/records.toml wide --corner ss_hot
--samples 0`, and the same with `--at metal_tc=0.003`.

## Further figures at tt

Every figure here is from the extracted core (the buffer and the pads stay schematics, the coils and
bondwires lumped models), at tt, from the runs listed under Runs.

We give the gain two ways. The ac bench's figure is the ratio of the output voltage to the voltage
at the input port, V(outp,outn)/V(rfp,rfn). Into 150 fF there is no power gain to quote, so beside it
we give the gain from the source EMF, 2 V(outp,outn)/V_EMF, with the 100 ohm source. It reads the
same as S21 would if the output were loaded by the reference impedance, and it equals the port ratio
when the input is matched. It is the figure we compare with the paper's S21.

| Figure | Value | Run |
|---|---|---|
| Gain, port to output, 1.0-2.5 GHz | 17.77 to 19.72 dB, 18.94 dB at 2.0 GHz | ac |
| Gain from the EMF, 2 V(out)/V_EMF, 1.0-2.5 GHz | 16.15 to 17.94 dB, 17.02 dB at 2.0 GHz | wide |
| 3-dB band of the gain from the EMF | 0.38-3.21 GHz, peak 17.94 dB at 1.2 GHz | wide |
| S11 at or below -10 dB | 0.57-2.22 GHz | wide |
| Noise figure, 1.0-2.5 GHz | 2.12 to 2.67 dB | wide, noise |
| Input 1 dB compression at 2.0 GHz | -9.9 dBm | p1db |
| IIP3, 2.40 and 2.44 GHz | +0.99 dBm | ip3 |
| Output impedance, differential, unloaded | 87.1 + j4.5 ohm at 1.0 GHz, 91.4 + j0.1 ohm at 2.0 GHz, 90.5 - j2.9 ohm at 2.5 GHz | zout |
| S22 against 100 ohm, 1.0-2.5 GHz | -26.9 to -22.7 dB | zout |
| Supply power, ibias included | 16.66 mW | dc |

**Compression.** A single 2.0 GHz tone is swept from -30 to -6 dBm of available power, and each
level is its own transient from the operating point (40 ns, gain read by a DFT over the last ten
periods, measure/p1db.py). The gain from the EMF is 10.98 dB at small signal (17.02 dB less the 6 dB
of the definition above) and falls by 1 dB at -9.9 dBm. At -6 dBm it has fallen by 3.0 dB. We stop
there because transients from about -4 dBm up end with "timestep too small" at the bondwire node.
Note that 40 ns is short against the 100 nF dc blocks and the bias loop, so this is the compression
of a burst, not of a tone held for microseconds.

![compression at 2 GHz](plots/p1db_tt.png)

**Output.** The output impedance is that of the two followers alone, with the 150 fF load taken off
and the input terminated in the source (record zout). Across the band its real part stays between
87 and 92 ohm and its reactance within 5 ohm.

**Figure of merit.** Eq. (18) of the paper is FoM = Gain[linear] x BW_3dB[GHz] / ((F - 1) x
P_dc[mW]), with gain and F each the average, in dB, of the largest and least values in the band, and
the gain as an amplitude ratio. With these readings measure/fom.py gives 5.37 and 7.48 for the two
rows of the paper's Table III, which prints 5.4 and 7.5. We take the gain from the EMF and the whole
supply power, and evaluate the FoM both over the specification's band and over the measured 3-dB
band.

| | CG LNA-1 (paper, Table III) | Tabrix, 1.0-2.5 GHz | Tabrix, 3-dB band |
|---|---|---|---|
| Band | 1-8 GHz (3-dB) | 1.0-2.5 GHz | 0.38-3.21 GHz |
| Gain | 13.5-16.5 dB (S21) | 16.15-17.94 dB | 14.94-17.94 dB |
| NF | 1.9-2.6 dB | 2.12-2.67 dB | 2.12-5.39 dB |
| IIP3 | -2 to 3 dBm | +0.99 dBm at 2.4 GHz | |
| Power | 10.8 mW | 16.66 mW | 16.66 mW |
| FoM | 5.4 | 0.87 | 0.82 |

The band accounts for most of the gap. The paper's 10.8 mW is 1.8 V times the 6 mA of its input
pair (Table I), without its 4 mA measurement buffer. Counted the same way, Tabrix draws 10.36 mW
(2 x 2.88 mA at 1.8 V) and its FoM over 1.0-2.5 GHz becomes 1.40. Over the 3-dB band the noise
figure at the low edge (5.39 dB at 0.38 GHz) pulls the FoM down, since the input is matched only
from 0.57 GHz.

## Behavioural model

model/tabrix.va is a Verilog-A model of the whole amplifier for system simulation, compiled by
OpenVAF (`make model` writes build/model/tabrix.osdi). Its module tabrix_model has the terminals
rfp, rfn, outp, outn and vss. It models the signal about the operating point only, so there is no
supply, bias or dc level in it, and its outputs sit at 0 V. Each half is written as the circuit
reads:

- the bondwire (L_b with its Q) and the pad (G_pad, C_pad) at the source node s,
- the coupled windings, primary from s to vss and secondary from the drain node d to the load node
  x, each with its loss and its winding capacitance. The drain current through the secondary puts
  s M i_d on the source, so the source sees g_m(1+A)(1-n k) + sC + 1/(sL_P) as in eq. (4), and the
  leakage L_S(1-k^2) series-peaks x as in eq. (6),
- the input pair as i_d = g_m u + a2 u^2 + a3 u^3 + g_ds v_ds, with u = A v_s(other side) - v_s,
  since each gate follows the other side's source through C_G,
- the core's remaining port capacitances and transcapacitances, own side and other side,
- R_L and C_x at x,
- the follower as a Norton source, b1 v_x + b2 v_x^2 + b3 v_x^3 into its own output admittance,
  with its input admittance at x,
- white noise currents for the channel, the load and the follower, and the thermal noise of every
  loss resistor.

Half-to-half imbalance enters as dgm, drl and dgb (side p gets 1 + d/2, side n 1 - d/2), and the
second- and third-order terms are given per side. The passives take their design values (19 nH and
14 nH, k 0.65, Q 8, 1 nH bondwire). Everything else comes from block benches of the transistor
cells at the same corner, inside the model command bench (benches/model.py):

- benches/model_blocks.sp holds each port pair of the core (sources, drains, loads) in
  differential and in common mode behind 1 uF, with the coils and pads in place for the bias, and
  reads the port currents at 2 GHz. The same deck drives the buffer at its input and at its output,
  and gives the short-circuit noise of each port pair and the buffer's output noise.
- benches/model_half.sp puts two tones (2.4 and 2.6 GHz, 7.07 mV each) on the sources with the
  drains held, and two tones of 70 mV on the buffer's inputs, and reads a2, a3, b2 and b3 from the
  IM2 and IM3 bins over the last 10 ns of a 45 ns run. The followers' gates settle through R_B in
  about 10 ns, and a 7.5 ns run read b3 30 % low.

The whole amplifier's gain is never used for the fit. The bench then runs the same check deck
(benches/model_ac.sp, and benches/ip3.sp with the model or the transistors in place of the top) on the model and on the transistors. The parameters at each
corner are in model/cards/ (generated by `make model-cards`). To use them, load the model with
`pre_osdi tabrix.osdi`, include a card and write `ndut rfp rfn outp outn 0 tabrix_tt`.

| Model against transistors, capacitance-only extracted core | tt | ss_hot | ss_hot_rh | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Gain at 2 GHz, model / transistors (dB) | 18.95 / 18.92 | 17.63 / 17.60 | 19.07 / 19.02 | 20.51 / 20.46 | 18.69 / 18.67 |
| Gain error (row model, at most 1 dB) | 0.04 dB | 0.04 dB | 0.05 dB | 0.05 dB | 0.02 dB |
| Gain, largest difference over 1.0-2.5 GHz (row model_band_gain, at most 0.5 dB) | 0.14 dB | 0.15 dB | 0.21 dB | 0.16 dB | 0.08 dB |
| NF, largest difference over 1.0-2.5 GHz (row model_band_nf, at most 0.3 dB) | 0.15 dB | 0.16 dB | 0.15 dB | 0.13 dB | 0.19 dB |

These come from `make model-cards` (the model bench at every corner). `make rc` runs the same bench
on the RC extraction, and doc/layout.md holds its rows.

The gain at 2 GHz agrees by construction, because the port parameters are read there. The two band
rows compare the model with the transistors at each of the check deck's 31 points from 1.0 to 2.5 GHz
(measure/viewband.py). At every corner both differences are largest at 1 GHz, where the model's gain
reads high and its NF low.

At tt the bench also reads the other figures on both:

| Figure at tt | Model | Transistors |
|---|---|---|
| Port gain, least over 1.0-2.5 GHz | 17.91 dB | 17.77 dB |
| S11, most | -8.66 dB | -8.72 dB |
| NF, most | 2.52 dB | 2.67 dB |
| IIP3, 2.40 and 2.44 GHz at -30 dBm | +0.52 dBm | +1.18 dBm |

The model carries the 2 GHz values of two parameters that move across the band. The follower's
input conductance at x falls from +82 uS at 1 GHz to -3 uS at 2 GHz at tt, a change of about 2 % of
1/R_L, so the model loads x too lightly at the low edge. The channel noise read at the drains is 7.76e-22 A^2/Hz at 1 GHz and 7.00e-22
A^2/Hz at 2 GHz, so the white source reads low there. These values come from the block bench's
records of the tt run. We reran the check deck of that run with the model's card edited: gbi at its
1 GHz value brings the gain difference at 1 GHz to 0.00 dB but moves the one at 2 GHz to 0.08 dB,
and nch at its 1 GHz value brings the NF difference to 0.05 dB at 1 GHz and 0.005 dB at 2 GHz. A
frequency-dependent input conductance and channel noise are the way to close the gap if the rows
are ever tightened.

Before the follower carried its own terms the model's IIP3 read +6.9 dBm. On the transistors the
IM3 at x alone gives +4.6 dBm (a copy of the check deck that also saves x, run at tt), so the buffer
sets most of the amplifier's IM3.

**IIP2.** The iip2 bench (benches/iip2.py) runs the block benches once for each of 300 mismatch
samples at tt, so each sample's dgm, drl, dgb, a2 and b2 come from its own transistors. It then runs
the model with the two IIP3 tones and reads the f2 - f1 product of the differential output
(measure/ip2.py). The least IIP2 of the 300 is +30.4 dBm in the CI run, against the
specification's +30 dBm (stretch). Each output alone must show an IM2 bin 20 dB over the run's
floor, so a model without second-order terms gives no figure. In 19 samples the halves cancel and the differential IM2 bin
sits at the floor, about 117 dB under the tones, so the figure is the bound that the floor sets
(above +60 dBm) and im2_below_floor reads 1.

Figures in this section come from `make model-cards` (`signoff sim signoff/tabrix.toml model
--corner tt,ss_hot,ss_hot_rh,ss_cold,ff_cold`) and, for IIP2, from the CI run (`signoff run`, 300
samples at tt), on the core's capacitance-only extraction.

## What changed from CG LNA-1, and why

Each change below is shown by the wide record, whose top netlist (records/tabrix_variants.spice)
is Tabrix's at its defaults. The coils' Q and values are its parameters (`--at`), and the pads
and M1's length change by putting another netlist in place of a cell (`-D`). The commands are
under Runs. Figures are at tt on the extracted core unless a table says schematic. "Most" and "least" are over 1.0-2.5 GHz.

![what changed](plots/changes_tt.png)

### The 1.8 V devices

The paper's CG LNA-1 was built in a 0.18 um 1P6M CMOS process at 1.8 V, with M1 at 80 um / 0.18 um
and 6 mA for the pair, with g_m = 30 mS (Section III-A and Table I). Tabrix uses the kit's nfet_01v8, whose
shortest channel is 0.15 um. We kept M1 at 0.18 um, because the design review (R3) expected r_o at
0.15 um to pull the input resistance below the match. At 2.88 mA the 105 um device gives 25.0 mS, so
g_m/I_D is 8.7 per volt against the paper's 10. Headroom does not limit M1 on the 1.8 V supply, since
it keeps 0.74 V of V_DS above V_DSsat at tt (record m1).

The records with M1 and its replica at 0.15 um (m1_short, wide_short) put records/core_short.spice
in place of the core's schematic. records/core_short.py writes that netlist from xschem's, with
only the three lengths changed, so these records run on the schematic, beside the schematic of
Tabrix:

| Figure, schematic | L = 0.18 um (Tabrix) | L = 0.15 um |
|---|---|---|
| g_m, r_o, C_gg of M1A at tt | 25.0 mS, 940 ohm, 100 fF | 27.5 mS, 638 ohm, 79 fF |
| f_T = g_m / (2 pi C_gg) at tt | 40 GHz | 55 GHz |
| V_DS - V_DSsat of M1A at tt | 0.74 V | 0.75 V |
| Port gain, least: tt, ss_hot, ss_cold | 17.67, 16.41, 19.46 dB | 17.51, 16.29, 18.91 dB |
| S11, most: tt, ss_hot, ss_cold | -10.41, -10.67, -9.50 dB | -10.77, -11.00, -9.84 dB |
| NF, most: tt, ss_hot, ss_cold | 2.73, 3.51, 2.06 dB | 2.62, 3.36, 2.01 dB |
| 3-dB band of the gain from the EMF at tt | 0.41-3.91 GHz | 0.41-4.11 GHz |

The longer channel costs 15 GHz of f_T and moves the upper edge of the band down by 0.2 GHz. At the
present sizes the record does not bear out R3. The 0.15 um device would be 0.05-0.15 dB better on NF
and 0.3 dB better on S11 at all three corners, for up to 0.55 dB less gain. It was not carried through
the layout, the mismatch run, the headroom or the stability benches, and M1 stays at 0.18 um.

### The lower band

The paper covers 1-8 GHz with coils of 5.5 nH and 5.3 nH. The specification's band is 1.0-2.5 GHz,
so the primary must resonate with the source node within it. We raised L_P to 19 nH
(from 15 nH in the first cut, doc/design-notes.md) to bring the noise figure at 1 GHz down, and
chose L_S = 14 nH for n k = 0.56 and the match at the corners.

| Figure | Tabrix, 19 nH / 14 nH | Paper's coils, 5.5 nH / 5.3 nH |
|---|---|---|
| n k | 0.56 | 0.64 |
| M1 current | 2.88 mA | 3.05 mA |
| S11 at or below -10 dB | 0.57-2.22 GHz | 1.32-3.08 GHz |
| S11, most | -8.62 dB | -6.53 dB |
| NF, most / least | 2.67 / 2.12 dB | 4.67 / 2.20 dB |
| 3-dB band of the gain from the EMF | 0.38-3.21 GHz | 0.77-3.53 GHz |

With the paper's coils the match moves up and misses the lower half of the band, and the noise
figure at 1 GHz rises by 2 dB. The upper edge of the gain moves by only 0.3 GHz, so the paper's 8 GHz
would not follow from its coils alone on this process and load. M1's current rises by 6 % because the
smaller primary has less dc resistance (8.6 ohm).

### The lossy coils

The specification fixes the transformer and the bondwire as lumped models with Q = 8 at 2 GHz. The
records raise Q to 1000 in every winding and both bondwires. Lossless windings would also take away
the primary's dc drop, which moves M1's bias (see Operating conditions), so the main record keeps the
windings' dc resistance with a resistor bypassed by 1 nF (wide_lossless_dc). The plain one
(wide_lossless) is given beside it.

| Figure | Q = 8 (Tabrix) | Q = 1000, dc kept | Q = 1000 |
|---|---|---|---|
| M1 current | 2.88 mA | 2.88 mA | 3.43 mA |
| NF, most / least | 2.67 / 2.12 dB | 2.04 / 1.88 dB | 1.92 / 1.77 dB |
| Port gain, least | 17.77 dB | 18.50 dB | 19.09 dB |
| Gain from the EMF | 16.15-17.94 dB | 16.62-18.67 dB | 16.84-18.95 dB |
| S11, most | -8.62 dB | -7.64 dB | -7.28 dB |
| S11 at or below -10 dB | 0.57-2.22 GHz | 0.49-1.97 GHz | 0.47-1.89 GHz |
| Supply power | 16.66 mW | 16.66 mW | 18.29 mW |

At the same bias the coils' loss costs 0.63 dB of NF at 1.0 GHz, the worst point of the band, and
0.7 dB of gain. Without it the match moves down and S11 at 2.5 GHz is 1.0 dB worse, so the sizes
would have to be chosen again for lossless coils. The paper's transformer is drawn on a 2.34 um top
metal (Section III-A) and its Q is not given, though the paper puts the fall of its measured S21 at
high frequencies down to the secondary's low Q (Section III-B).

### The input pads

Each input carries 200 fF of pad and ESD diodes at sp at tt (see Corner dependences), in parallel
with the source of M1. The record takes both pads out (wide_nopads).

| Figure | With pads (Tabrix) | Without pads |
|---|---|---|
| S11, most | -8.62 dB | -10.10 dB |
| S11 at or below -10 dB | 0.57-2.22 GHz | 0.59-2.52 GHz |
| NF, most / least | 2.67 / 2.12 dB | 2.70 / 2.02 dB |
| Port gain, least | 17.77 dB | 17.70 dB |
| 3-dB band of the gain from the EMF | 0.38-3.21 GHz | 0.38-3.46 GHz |

The pads cost 1.5 dB of S11 and 0.1 dB of NF at 2.5 GHz, the top of the band. At 1.0 GHz the noise
figure is 0.03 dB lower with them, since their capacitance pulls the input resonance down.

## Runs

Every run is at this commit after `make netlists layout`. The core is extracted unless the command
has `--schematic`.

| Run | Command |
|---|---|
| ac | `signoff sim signoff/tabrix.toml ac --corner tt` |
| noise | `signoff sim signoff/tabrix.toml noise --corner tt` |
| ip3 | `signoff sim signoff/tabrix.toml ip3 --corner tt` |
| gainx | `signoff sim records/records.toml gainx --corner tt --schematic` |
| dc | `signoff sim records/records.toml dc --corner tt,ss_hot,ss_hot_rh,ss_cold,ff_cold` |
| wide | `signoff sim records/records.toml wide --corner tt` |
| p1db | `signoff sim records/records.toml p1db --corner tt` |
| zout | `signoff sim records/records.toml zout --corner tt` |
| m1, m1_short | `signoff sim records/records.toml m1 --corner tt --schematic`, with `-D core=records/core_short.spice` for m1_short |
| wide and wide_short, schematic | `signoff sim records/records.toml wide --corner tt,ss_hot,ss_cold --schematic`, with `-D core=records/core_short.spice` for wide_short |
| wide_papercoils | `signoff sim records/records.toml wide --corner tt --at primary=5.5n --at secondary=5.3n` |
| wide_lossless_dc, wide_lossless | `signoff sim records/records.toml wide --corner tt --at coil_q=1000 --at dc_kept=1`, without `--at dc_kept=1` for wide_lossless |
| wide_nopads | `signoff sim records/records.toml wide --corner tt -D esd_pad=records/esd_pad_none.spice` |

The plots come from `python3 records/plots.py` after the extracted runs of p1db and of wide,
wide_lossless_dc, wide_nopads and wide_papercoils. Each of the last four is given `--out
build/records/NAME` (tabrix, lossless_dc, nopads, papercoils), because every run of a bench
empties that bench's folder. The FoM and the 3-dB band are printed by the wide runs
(measure/fom.py), the S11 band by measure/band.py, and the compression point by measure/p1db.py.

The whole of CI (`.ci/run`: the builds from source, 281 pytest tests, the example, `signoff run` on
both configurations with the four planted faults) took 16 min 20 s on a clean clone with an empty
HOME on an 8-core machine; the same benches took 13 min 25 s before the core's wiring was redrawn. The iip2 bench's 300 mismatch samples take most
of it.
