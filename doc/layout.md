# Layout of the core

The core is drawn flat by one Magic Tcl script, layout/core.tcl, which `make layout` runs into
build/layout/core.mag (and core.gds). It is symmetric about a vertical axis through the input pair,
and measures 19,391 um2. signoff/core.toml checks it: DRC (KLayout deck and Magic's full rules), LVS
against build/xschem/core.spice, capacitance extraction, and the core_nf row on the extracted netlist.

![core layout](plots/core_layout.png)

## Floorplan

From the bottom up:

| Region | Contents |
|---|---|
| Middle, bottom | input pair M1A/M1B with the replica MR, inside a p+ guard ring |
| Left and right of the pair | C_GA and C_GB, 45 um x 45 um each, mirrored |
| Above the pair | loads R_LA/R_LB as A B B A strips (4 um x 44 um) between two dummies tied to vdd |
| Above the capacitors | R_GA/R_GB (three 40 um strips), R_SA/R_SB (three 33.3 um strips), R_VB (two 4 um strips) on the left, R0 (one 2 um x 14 um strip) on the right |
| Above the loads | PMOS row on the vdd rail, ten m2 tracks for the bias nets, NMOS row under the vss rail |
| Top | C_DD, C_VB, C_S and C_C on one vss bottom plate |

## Input pair

M1A and M1B are split into two groups of 30 fingers (1.75 um x 0.18 um) each and placed as a
cross-coupled quad, B A over A B. Each group has a dummy finger at each end, whose gate and outer
column sit on the group's source, so LVS drops it as a shorted device. The drains of all four groups
meet in one channel between the two rows, and the sources leave on the outer sides.

Both gate straps of every group (poly, with a poly contact under every finger) carry an m1 bus with a
contact at every finger, and m1 frames join the two buses at both ends of the group. Each frame rises
to m4 through a stack as long as the frame allows, because a stack with one cut a level is 11 ohm.
No m1 crosses a strap: each source column goes up to m2 through a via at its source end, onto an m2
bar that lies over the outer bus, and each drain column steps up to m3 at its drain end and crosses
the inner bus to an m3 bar in the channel. In m2 that crossing cost 0.6 fF more of drain-gate
coupling for each group.

Every group reaches one of its two destinations directly and the other across the quad:

| Group | Gate | Source |
|---|---|---|
| lower left (A), lower right (B) | m4 straight out to its own capacitor's top plate, fed at both frames | m3 strap under the quad to the riser on the far side |
| upper left (B), upper right (A) | m4 track above the quad to the capacitor on the far side, fed at both frames | m3 strap straight out to its own riser |

Each crossing uses two lanes, the near one on its own half and the far one on the other half, and
the two nets swap lanes at the axis. sp therefore sees the same surroundings as sn, and ga the same as
gb. At the axis sp steps down between its bands in m3 while sn passes under it in m4, and ga steps up
between its tracks in m4 while gb passes under it in m3. dp joins its two bars in m3 at the axis and
dn crosses under it in m2. The risers join the bottom plates of the capacitors (sn on the left, sp on
the right), and the p+ guard ring round the quad is strapped in m1 with a contact all along it.

The replica finger MR sits between the upper groups, so it sees the same surroundings as the pair. Its
gate is tied to its drain in li, and vbr and rs rise in m3 to the bias tracks.

Each capacitor has its bottom plate (m3) on the source and its top plate (m4) on the gate, the way
round that costs the least noise.

## Wiring of the input pair

`make wiring` extracts the core with resistance (signoff/core.toml), and measure/wiring.py holds the
input pair's wiring in that netlist to its budgets and each side to its mirror image. It printed these
tables for the RC extraction of this commit's layout:

| Figure | Side a (ga, sp, dp) | Side b (gb, sn, dn) | Budget | Met |
|---|---|---|---|---|
| Gate wiring, ga (gb) to every finger gate | 4.59 ohm | 4.90 ohm | 2 ohm a side | no |
| Source wiring, sp (sn) to every finger source | 1.80 ohm | 1.92 ohm | 1 ohm a side | no |
| Drain to own gate coupling, dp-ga (dn-gb) | 6.72 fF | 6.78 fF | 2 fF a side | no |
| Wiring capacitance of dp (dn) | 31.32 fF | 31.53 fF | 10 fF a side | no |

| Mirror pair | Side a | Side b | Mismatch | Larger | Target | Met |
|---|---|---|---|---|---|---|
| Gate wiring, ga and gb | 4.59 ohm | 4.90 ohm | 6.65 % | gb | 5 % | no |
| Source wiring, sp and sn | 1.80 ohm | 1.92 ohm | 6.70 % | sn | 5 % | no |
| Drain wiring, dp and dn | 2.18 ohm | 4.01 ohm | 58.98 % | dn | 5 % | no |
| Wiring capacitance, ga and gb | 223.33 fF | 223.81 fF | 0.21 % | gb | 2 % | yes |
| Wiring capacitance, sp and sn | 253.60 fF | 253.60 fF | 0.00 % | equal | 2 % | yes |
| Wiring capacitance, dp and dn | 31.32 fF | 31.53 fF | 0.64 % | dn | 2 % | yes |
| Wiring capacitance, xp and xn | 7.65 fF | 9.31 fF | 19.57 % | xn | 2 % | no |

Wiring resistance is solved from the port to every finger terminal of its side at once, with the
terminals shorted together. Wiring capacitance is the sum of the extracted capacitors with one end
on the net, to vss and to other nets. The devices' junctions and MIM plates stay out. Mismatch is
the difference between the two sides over their mean.

The drawing before this one read 53.6 ohm, 4.0 ohm and 5.4 fF. The gate and source budgets cannot
be met by any wiring, because the fingers and their contacts take them up. Counted at the values of
Magic's extraction rules (sky130A.tech, within 5 % of the kit's typical ngspice corner), with the cuts
counted in the GDS, a side holds:

| Part of a side | Count | Each | A side |
|---|---|---|---|
| Gate poly, 1.75 um x 0.18 um at 48.2 ohm/square, fed from both straps | 60 fingers | 39.1 ohm in the channel, 21.4 ohm to the straps | 1.01 ohm |
| Poly contacts under the straps | 160 | 152 ohm | 0.95 ohm |
| mcon over the straps | 152 | 9.3 ohm | 0.06 ohm |
| Diffusion contacts of the source columns | 32 columns of 5 | 185 ohm | 1.16 ohm |
| mcon and via of the source columns | 128 and 32 | 9.3 and 4.5 ohm | 0.21 ohm |

The gate's fingers and cuts come to 2.02 ohm against 2 ohm, and the source contacts alone to 1.16 ohm
against 1 ohm. A channel fed from both ends counts a twelfth of its end-to-end resistance (469 ohm),
plus the two 0.16 um stubs to the straps in parallel. Magic's RC netlist ties each gate to the middle
of its channel instead, 277 ohm from each strap (half of 1.75 um plus 0.16 um, over 0.18 um), so
make wiring reads 2.31 ohm a side where the distributed poly is 1.01 ohm, and the benches on the RC
netlist see the same lumped gate. The buses, frames and stacks make up the rest of the measured
figures, about 1.3-1.6 ohm of gate and 0.4-0.55 ohm of source. Note that the kit's corners move the
contacts far more than the sheet (61-214 ohm a poly contact and 104-296 ohm a diffusion contact from
res low to res high), and the extracted netlist holds only the values above.

Most of the drain-gate coupling is the fringe from each drain column's li and m1 to the gate poly
beside it (2.4 fF for a group of 30 fingers in a trial with no m1 bus on the drain strap), and the
crossings over the inner bus add 0.7 fF a group in m3. Shorter drain contacts and two rows of source
contacts were tried and dropped (doc/design-notes.md, Layout).

Narrower fingers shorten the gate poly and put more cuts on the straps, so one drawing with 1.0 um
fingers was tried on this layout. Each side had 104 fingers in two groups of 52 (104 um against
105 um, because each group needs an even count to end on a source), the quad grew by 10.3 um on each
side and the capacitors moved out with it. It passed `signoff run signoff/core.toml --only drc,lvs`
with M1A and M1B at W = 104, nf = 104, and was not kept:

| Figure | 1.75 um fingers | 1.0 um fingers | Run |
|---|---|---|---|
| Gate wiring, ga / gb | 4.59 / 4.90 ohm | 2.89 / 3.15 ohm | make wiring |
| Source wiring, sp / sn | 1.80 / 1.92 ohm | 2.30 / 2.42 ohm | make wiring |
| Drain to own gate coupling, dp-ga / dn-gb | 6.72 / 6.78 fF | 10.20 / 10.25 fF | make wiring |
| Wiring capacitance of dp / dn | 31.3 / 31.5 fF | 40.9 / 41.1 fF | make wiring |
| S11 at ss_cold, most over 1.0-2.5 GHz | -8.99 dB | -8.95 dB | ac bench, RC |
| NF at ss_hot, most over 1.0-2.5 GHz | 3.60 dB | 3.86 dB | core_noise bench, RC |
| M1's current at ss_hot | 2.73 mA | 2.34 mA | op bench, RC |

The RC runs were `signoff sim signoff/core.toml core_noise --corner ss_hot` and, for ac and op, an RC
copy of signoff/tabrix.toml whose core takes core.toml's extraction (`parasitics = "rc"` and
`extracted = "build/extracted/core.spice"`). The gate wiring fell as the poly and the 284 strap cuts
predict, but a 1.0 um column holds two diffusion contacts instead of five, so the source wiring rose,
and the drains gained 10 fF. M1 also lost 14 % of its current, since the replica's 1.75 um finger no
longer matches the pair's fingers (doc/design-notes.md, Layout).

The noise figure is what the budgets stand for. On the RC extraction NF is 0.12-0.15 dB above the
capacitance-only one at every corner (table below); about 0.07 dB of that is the gate wiring and 0.11 dB
the source wiring at ss_hot (noise bench, with each net's pieces shorted in turn).

## Bias block

The bias devices sit in two rows above the loads, with ten m2 tracks between them (pg, vbr, vbg, et,
ed, eo, rs, ibias, sense and vb, from the bottom up). Every device reaches its tracks through m1
risers, and every fingered device has its sources on the even columns.

| Row | Device | Fingers | Well | Source side |
|---|---|---|---|---|
| PMOS | MP1, MP3, MP2 | 8 x 5 um, L 0.5 um | n-well on vdd | vdd rail, below |
| PMOS | MET | 2 x 5 um, L 0.5 um | n-well on vdd | vdd rail, below |
| PMOS | MEA, MEB | 2 x 2 um, L 1 um | own n-well on et | et strap, below |
| NMOS | MN0, MN1 | 1 x 2 um, L 0.5 um | substrate | vss rail, above |
| NMOS | MJ (lvt) | 4 x 4 um, L 0.18 um | substrate | rs, below |
| NMOS | MLA, MLB | 1 x 2 um, L 1 um | substrate | vss rail, above |

MJ is drawn with the same MOS procedure as the rest and its channels are then repainted as nfetlvt, so
Magic extracts it as nfet_01v8_lvt. Its drain is vdd, which is not on a track. It goes across in m2 to
the vdd strap that rises in m4 from the load rail to the decoupling capacitor. MEA takes its gate from
the rs track and MEB from the sense track.

R0 is placed where R_VB's mirror image would be. Its upper end drops onto the rs track, and its lower
end rises in m3 to the vss bottom plate of the decoupling capacitors.

The inner nets of the bias block (pg, vbr, et, ed, eo, rs, sense, vb) are labelled on their tracks at
the left end, and ga and gb on their m4 lines beside the quad. The loop bench finds eo and rs by name,
so a Magic extraction outside signoff must keep them.

## Extracted against schematic

The README's results come from `signoff run`, whose signoff/tabrix.toml simulates the core's
capacitance-only extraction, and core_nf from signoff/core.toml on the RC extraction. The table at the
end of this page is the RC extraction with the benches that run in minutes on it.

dp (dn) carries 30.6 fF of wiring, against the 10 fF budget. Most of it, 19 fF, is to the device's own
source, between the interleaved drain and source columns inside the fingers, and it helps the match:
contacting the drains over a third of their length took 11 fF of it away and cost 0.24 dB of S11 at
ss_cold. The drain-gate part (6.7 fF) works the other way. On the capacitance-only extraction, S11 at
ss_cold is about 1.3 dB worse than on the schematic and about 0.8 dB worse than on the RC extraction,
where the gate wiring damps the input. The RC figure misses the -9 dB budget by 0.01 dB, and both
hold the -8 dB row.

The bias loop senses V(sp) and V(sn) at the capacitors' bottom plates, and M1's sources sit one wiring
drop (about 5 mV at 2.9 mA) above them on the RC extraction, so M1 carries 2.76 mA there against
2.88 mA capacitance-only at tt (record dc on an RC copy of the configuration).

The loop bench runs on the drawn core too, because eo and rs keep their names. The 9.2 fF of wiring
between the neighbouring eo and rs tracks costs about 10 dB of its gain margin (doc/bias-loop.md).

## RC extraction

`make rc` runs the ac, noise, stab, cmdm and model benches of signoff/tabrix.toml with the core on its
RC extraction, at every corner and with 300 mismatch samples for cmdm, and writes this table. The
other benches (func, ip3, headroom, loop, op, startup, iip2) are transients or repeat the model's
two-tone deck per sample, and run on the capacitance-only extraction only.

<!-- rc: generated by doc/tables.py -->
| Row | Limit | tt | ss_hot | ss_hot_rh | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| Voltage gain, input port to buffer output, least over 1.0-2.5 GHz | >= 11 dB | 17.62 | 16.38 | 18.17 | 19.26 | 17.05 |
| Noise figure from .noise, most over 1.0-2.5 GHz | <= 4.0 dB | 2.81 | 3.60 | 3.39 | 2.16 | 2.16 |
| Differential input reflection against 100 ohm, most over 1.0-2.5 GHz | <= -8 dB | -9.47 | -9.71 | -9.80 | -8.99 | -9.21 |
| Stability factor mu, least of differential and common mode over 10 MHz-20 GHz | >= 1.0 | 1.43 | 1.39 | 1.35 | 1.43 | 1.55 |
| Verilog-A model against the transistors: gain at 2 GHz, same corner | <= 1.0 dB | 0.05 | 0.05 | 0.06 | 0.06 | 0.04 |
| Largest gain difference between the model and the transistors over 1.0-2.5 GHz | <= 0.5 dB | 0.15 | 0.16 | 0.21 | 0.16 | 0.10 |
| Largest NF difference between the model and the transistors over 1.0-2.5 GHz | <= 0.3 dB | 0.15 | 0.15 | 0.14 | 0.13 | 0.18 |

Rows held at tt alone:

| Row | Limit | tt |
|---|---|---|
| Common-mode input to differential output at 2.4 GHz, every one of 300 mismatch samples (the worst of 300 lies near 3 sigma) | <= -30 dB | -36.50 |
| Noise figure, most over 1.0-2.5 GHz (stretch) | <= 3.0 dB | 2.81 |

Figures from build/rc/values.csv.
<!-- end rc -->

Every row holds on the RC extraction. At tt the model bench also runs the two-tone deck on both
views: the transistors read IIP3 -2.18 dBm on the RC extraction against +1.18 dBm capacitance-only
(CI run), and the model +0.31 dBm, so the model, calibrated on the RC netlist's small-signal ports
and block tones, misses that part of the third-order distortion. Both stay well above the -10 dBm row,
which the specification holds on the schematic.
