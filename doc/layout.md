# Layout

The core is drawn flat by one Magic Tcl script, layout/core.tcl, which `make layout` runs into
build/layout/core.mag (and core.gds). It is a mirror image about a vertical axis through the input
pair, with side B (sn, dn, xn, the C_GA plate) on the left and side A (sp, dp, xp, the C_GB plate) on
the right, and measures 133.6 um x 146.3 um (its area is in doc/datasheet.md, from the core.toml run). signoff/core.toml checks it: DRC (KLayout
deck and Magic's full rules), LVS against build/xschem/core.spice, extraction, and the core_nf row on
the RC netlist.

![core layout](plots/core_layout.png)

## Floorplan

We assume the pads and the primaries below the core, the transformers' secondaries below it too, and
the buffer's two followers to its left and right. Every port is labelled on the cell's edge:

| Port | Edge | Layer | Position (um) |
|---|---|---|---|
| sp, sn | bottom | m3, on the capacitors' bottom plates | x 21.8 to 23.8 (sp), -23.8 to -21.8 (sn) |
| dp, dn | bottom | m5 | x 6.0 to 7.6 (dp), -7.6 to -6.0 (dn) |
| vss | bottom | m3 | x -0.6 to 0.6 |
| xp, xn | right, left | m5 | y 40.0 to 41.6 |
| vbg, ibias | left | m2, their bias tracks | y 69.4 to 69.9 (vbg), 73.4 to 73.9 (ibias) |
| vdd | top | m4, top plate of C_DD | x -30 to -20 |
| power_down | left | m2, its own line above the vb track | y 75.8 to 76.3 |
| low_gain | left | m2, into the gate resistor RSG | y 54.8 to 55.4 |

From the bottom up:

| Region | Contents |
|---|---|
| Middle, bottom | input pair M1A/M1B with the replica MR, inside a p+ guard ring; dp and dn run down from it to the bottom edge |
| Left and right of the pair | C_GA and C_GB, 45 um x 45 um each, mirrored |
| Above the pair | loads R_LB, R_LB, R_LA, R_LA as 4 um x 44 um strips between two dummies tied to vdd |
| Above the capacitors | R_GA/R_GB (three 40 um strips), R_SA/R_SB (three 33.3 um strips), R_VB (two 4 um strips) on the left, R0 (one 4 um x 14 um strip) on the right; xp and xn cross them on m5 |
| Above the loads | PMOS row on the vdd rail, ten m2 tracks for the bias nets, NMOS row under the vss rail with the power-down switches at its right end |
| Top | C_DD, C_VB, C_S and C_C on one vss bottom plate |

The loads sit B B A A, so that each side's strips, joins and exit are the mirror image of the other's.
A B B A would put xp on the outer strips and xn on the inner ones, and their wiring to opposite edges
could not be mirrored. The strips' centroids are then 10 um apart, which matters little against the
random mismatch of 4 um x 44 um poly.

## Input pair

M1A and M1B are split into two groups of 30 fingers (1.75 um x 0.18 um) each and placed as a
cross-coupled quad, B A over A B. Each group has a dummy finger at each end, whose gate and outer
column sit on the group's source, so LVS drops it as a shorted device. The drains of all four groups
meet in the channel between the two rows, and the sources leave on the outer sides.

Both gate straps of every group (poly, with a poly contact under every finger) carry an m1 bus with a
contact at every finger, and m1 frames join the two buses at both ends of the group. Each frame rises
to m4 through a stack as large as the space allows. No m1 crosses a strap: each source column goes up
to m2 through a via at its source end, and each drain column steps up to m3 at its drain end and
crosses the inner bus to an m3 bar in the channel.

Each of the three pairs of nets (gates, sources, drains) has to cross once, and by symmetry the
crossing falls on the axis, where one net must pass over the other. We make both nets of a pair take
the same cuts instead:

| Pair | Crossing at the axis |
|---|---|
| ga, gb | upper groups, two m4 lanes above the quad (near on the own half, far on the other); each net dips into m3 through two via3 |
| sp, sn | lower groups, two m3 bands below the quad; sp hops from its near band to its far band through m4, sn runs over sp's far band in m4, each through two via3 |
| dp, dn | channel; the four bars end on two m3-m5 stacks beside the axis. The lower-left bar reaches dp's stack in m4, the lower-right bar dn's in m3, each through one via3 and one via4 |

From the stacks the drains run down in m5. They jog outwards under the quad, over the other side's
lower gate line, and end on the bottom edge 13.6 um apart. The risers (sp, sn) join the lower bands
and the upper straps to the capacitors' bottom plates. The gates of the lower groups run straight out
in m4 to their own capacitor's top plate.

The replica MR has two fingers shaped like the pair's in a diffusion of its own, in the gap of the
upper row, with a dummy at each end. Its drains are the outer columns and its source the shared middle
column, as for the pair's inner fingers, so both see the same contact drop per finger. Every poly finger
sits on vbr and the drain columns reach both gate straps in li, so the dummies have drain, gate and
source on vbr.

The loop senses the pair's sources with a Kelvin tap: an m2 line from the middle of each upper
group's source bar, which carries no current once it leaves the bar, runs to the foot of R_SA (R_SB).
On the replica side rs leaves twice. The force line takes MR's current to the rs track, R0 and MJ,
and the sense line goes to MEA's gate alone, so the loop holds MR's own source at V(sense). vbr rises
on the axis, the two rs lines between the strips at x = -5 and 5 um, and the two Kelvin taps between
the outer strips and the dummies, so the A and B strips see the same metal.

The p+ guard ring round the quad is strapped in m1 all round, in m2 along both sides and in m3 along
the bottom, where the vss port sits. Two m3 risers take vss from its top corners to the bias block and
the decoupling.

Each capacitor has its bottom plate (m3) on the source and its top plate (m4) on the gate, the way
round that costs the least noise.

## Wiring of the input pair

`make wiring` extracts the core with resistance (signoff/core.toml), and measure/wiring.py holds the
input pair's wiring in that netlist to its budgets and each side to its mirror image. It printed these
tables for the RC extraction of this commit's layout:

| Figure | Side a (ga, sp, dp) | Side b (gb, sn, dn) | Budget | Met |
|---|---|---|---|---|
| Gate wiring, ga (gb) to every finger gate | 5.02 ohm | 4.88 ohm | 2 ohm a side | no |
| Source wiring, sp (sn) to every finger source | 2.07 ohm | 2.08 ohm | 1 ohm a side | no |
| Drain to own gate coupling, dp-ga (dn-gb) | 7.09 fF | 6.87 fF | 2 fF a side | no |
| Wiring capacitance of dp (dn) | 38.13 fF | 37.86 fF | 10 fF a side | no |

| Mirror pair | Side a | Side b | Mismatch | Larger | Target | Met |
|---|---|---|---|---|---|---|
| Gate wiring, ga and gb | 5.02 ohm | 4.88 ohm | 2.73 % | ga | 5 % | yes |
| Source wiring, sp and sn | 2.07 ohm | 2.08 ohm | 0.52 % | sn | 5 % | yes |
| Drain wiring, dp and dn | 2.86 ohm | 2.93 ohm | 2.41 % | dn | 5 % | yes |
| Wiring capacitance, ga and gb | 225.57 fF | 226.07 fF | 0.22 % | gb | 2 % | yes |
| Wiring capacitance, sp and sn | 261.52 fF | 261.21 fF | 0.12 % | sp | 2 % | yes |
| Wiring capacitance, dp and dn | 38.13 fF | 37.86 fF | 0.73 % | dp | 2 % | yes |
| Wiring capacitance, xp and xn | 65.22 fF | 65.22 fF | 0.00 % | equal | 2 % | yes |

Wiring resistance is solved from the port to every finger terminal of its side at once, with the
terminals shorted together. Wiring capacitance is the sum of the extracted capacitors with one end
on the net, to vss and to other nets. The devices' junctions and MIM plates stay out. Mismatch is
the difference between the two sides over their mean.

Before the drains were brought out and the halves mirrored, the same tables read gate 4.59 / 4.90 ohm, source 1.80 / 1.92 ohm, drain 2.18 / 4.01 ohm (59 % apart) and xp / xn 7.65 / 9.31 fF (20 % apart), and the first repaired drawing 53.6 ohm of gate and 4.0 ohm of source wiring. The gate and source budgets cannot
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

The cmdm bench with no mismatch reads -50.8 dB at tt on the RC core and -50.3 dB capacitance-only
(`--samples 0`).

The noise figure is what the budgets stand for. Before this drawing NF on the RC extraction was
0.12-0.15 dB above the capacitance-only one at every corner; about 0.07 dB of that is the gate wiring
and 0.11 dB the source wiring at ss_hot (noise bench, with each net's pieces shorted in turn). On this
drawing core_nf is the last row of the README's results table.

## Bias block

The bias devices sit in two rows above the loads, with ten m2 tracks between them (pg, vbr, vbg, et,
ed, eo, rs, ibias, sense and vb, from the bottom up). Every device reaches its tracks through m1
risers, and every fingered device has its sources on the even columns.

| Row | Device | Fingers | Well | Source side |
|---|---|---|---|---|
| PMOS | MP1, MP2 | 8 x 5 um, L 0.5 um | n-well on vdd | vdd rail, below |
| PMOS | MP3 | 16 x 5 um, L 0.5 um | n-well on vdd | vdd rail, below |
| PMOS | MET | 2 x 5 um, L 0.5 um | n-well on vdd | vdd rail, below |
| PMOS | MEA, MEB | 2 x 2 um, L 1 um | own n-well on et | et strap, below |
| NMOS | MN0, MN1 | 1 x 2 um, L 0.5 um | substrate | vss rail, above |
| NMOS | MJ (lvt) | 8 x 4 um, L 0.18 um | substrate | rs, below |
| NMOS | MLA, MLB | 1 x 2 um, L 1 um | substrate | vss rail, above |

MJ is drawn with the same MOS procedure as the rest and its channels are then repainted as nfetlvt, so
Magic extracts it as nfet_01v8_lvt. Its drain is vdd, which is not on a track. It goes across in m2 to
the vdd strap that rises in m4 from the load rail to the decoupling capacitor. MEA takes its gate from
the rs sense line and MEB from the sense track.

R0 is placed where R_VB's mirror image would be. Its upper end drops onto the rs track, and its lower
end rises in m3 to the vss bottom plate of the decoupling capacitors.

The inner nets of the bias block (pg, vbr, et, ed, eo, rs, sense, vb) are labelled on their tracks at
the left end, and ga and gb on their m4 lines beside the quad. The loop bench finds eo and rs by name,
so a Magic extraction outside signoff must keep them.

## Power-down switches

The four switches that pull the bias to vss in power-down (cells/core.sch) sit right of the NMOS row,
at the same height, in a p+ tap ring of their own. The ring shares its left side with the NMOS row's
ring, and its m1 top side runs on into the row's vss rail. Each switch is one finger of nfet_01v8 with
L = 0.15 um, drawn by the same MOS procedure as the rest of the block, with its source bar up on the
vss rail and its drain bar below. From left to right:

| Device | Drain net | W | x (um) | Drain riser to its track |
|---|---|---|---|---|
| MSG | vbg | 0.42 um | 9.40 to 10.13 | m1, x 9.52 to 10.02 |
| MSE | eo | 0.42 um | 11.20 to 11.93 | m1, x 11.32 to 11.82 |
| MSI | ibias | 1.0 um | 13.60 to 14.33 | m1, x 13.72 to 14.22 |
| MSB | vb | 0.42 um | 15.80 to 16.53 | m1, x 15.92 to 16.42 |

The x positions are chosen so that each drain riser comes down to its track between the PMOS row's
risers (et, eo, ed and sense end below the tracks that these risers cross). Every gate drops in m1
from its pad on the left of the device to power_down, an m2 line at y 75.8-76.3 um, 0.3 um above the
vb track. That line runs from the port at the left edge, where the stub already was, to x = 15.65 um.
No existing device moved, and the cell keeps its size.

On the capacitance-only extraction power_down carries 16 fF, 7.2 fF of it to vss. The largest
couplings are 4.9 fF to vb, along the 80 um that the line runs beside the vb track, and 1.5 fF to
ibias. Both are static in operation, and 4.9 fF against the 0.8 pF of C_VB moves vb by about 11 mV for
a full 1.8 V step of power_down. The bias reads as before at tt with the switches drawn and off:

| Figure | Before | With the switches | Bench |
|---|---|---|---|
| M1's current | 2.8775 mA | 2.8775 mA | op |
| Supply power, ibias included | 17.114 mW | 17.114 mW | op |
| Loop phase margin, least | 94.14 deg | 94.17 deg | loop |
| Loop gain margin, least | 32.15 dB | 32.14 dB | loop |
| Least V_DS - V_DSsat | 0.300 V | 0.300 V | headroom |
| Start-up of M1's current, rdc 0.3 / 1.0 | 448.2 / 441.6 ns | 449.2 / 442.1 ns | startup |
| core_nf, ss_hot (RC core) | 3.68 dB | 3.678 dB | core_noise, signoff/core.toml |

Both columns come from `signoff sim signoff/tabrix.toml BENCH --corner tt` on the capacitance-only
cells, before at 6189b94 and after at this drawing, and the last row from `signoff run
signoff/core.toml`. The loop's crossover moves from 12.73 to 12.64 MHz at rdc 1.0, from the switch's
drain and its coupling to power_down on eo.

The powerdown bench (benches/powerdown.sp) starts in normal operation, raises power_down at 0.1 us
and lowers it at 10.2 us. ibias is driven at 50 uA from a supply of its own, with the 1 MOhm beside it,
so the current into vdd is the amplifier's alone. The script (measure/powerdown.py) reads that current
as its mean over the microsecond before the 10 us point, and times the wake-up of M1's current (the
primary's, the slower side) and of the supply current to 1 % of their final values. A final value is
the mean of the last 0.8 us of the 4 us after the fall. It must move by less than 0.1 % from the 0.8 us
before it and lie within 1 % of the value before power-down.

| Corner | Current into vdd in power-down | M1 wake-up | Supply wake-up |
|---|---|---|---|
| tt | 6.5 nA | 380 ns | 410 ns |
| ss_hot | 13.5 nA | 347 ns | 368 ns |
| ss_hot_rh | 13.5 nA | 479 ns | 522 ns |
| ss_cold | 3.8 nA | 467 ns | 505 ns |
| ff_cold | 4.2 nA | 296 ns | 316 ns |

The limits are 10 uA and 1000 ns. The table comes from `signoff sim signoff/tabrix.toml powerdown
--corner tt,ss_hot,ss_hot_rh,ss_cold,ff_cold` on the capacitance-only cells, and so does the plot
(`make plots`). In power-down the ibias node sits at 29-63 mV while it sinks the reference's current,
and an op analysis with power_down held high puts the current into vdd at 0.37-8.8 nA over the
corners. The bench's figure is higher because the leakage is still falling 10 us after the step.

![power-down and wake-up](plots/powerdown_corners.png)

## Low-gain shunt

The shunt sits in the two free corners beside the gate and sense resistors, above the cross-coupling
capacitors, and the right half (xp) is the mirror image of the left (xn). Each half has its MIM
(24 um x 24 um) under the x line, which drops onto the top plate through one via4 stack, so the
top plate adds no x wiring beyond that stack. Above the MIM come the poly half RH (4 um x 1 um, three
rows of contacts in each head), the switch MS (one 10 um finger, 0.15 um long), a p tap on vss over
the switch, and the channel hold RB (seven 0.5 um x 28 um strips) up to the vss plate of the
decoupling capacitors. The two switches are in series. Their middle net swm and their gate net swg
cross the cell in m5 above the loads and the bias rows, where nothing else runs in m5. Both are
virtual grounds for the differential signal, so their 100 um of wiring loads only the common mode.
The gate resistor RSG (two 0.5 um x 25 um strips) stands at the left edge, and low_gain enters it on
m2 at y 54.8 to 55.4. The existing devices did not move, and the cell keeps its size.

The inner nets are labelled for the benches: shp and shn on the bottom plates' m3, swp and swn on the
drain bars, swm and swg on the m5 crossings.

| Figure | xp side | xn side | Run |
|---|---|---|---|
| Wiring capacitance of xp (xn) | 65.22 fF | 65.22 fF | make wiring, RC extraction |
| of which the MIM's plate coupling to shp (shn) | 49.11 fF | 49.11 fF | capacitance-only extraction |
| Bottom plate shp (shn) to vss | 11.98 fF | 11.94 fF | capacitance-only extraction |
| Off shunt's load at 2.5 GHz, tt | 28.64 fF | 28.22 fF | shunt_off bench, capacitance-only |
| Series resistance of one half on RC: head, head, drain column, source to swm | 12.4, 13.4, 10.8, 13.4 ohm | same | build/extracted/core.spice |

The x wiring outside the shunt grew from 13.85 fF to about 16.1 fF (the via4 stack and the top plate's
edge), which the shunt_off bench does not count, because it stays when the MIMs are removed. The xp
side reads 0.4 fF more load than xn, from the gate route on the left, which crosses the left channel
hold in m2 and couples to swn less than the right riser does to swp. The RC netlist adds about 50 ohm
to each half, so the low-gain step at ss_hot is 5.32 dB on the RC core and buffer against 6.60 dB
capacitance-only (ac bench, `signoff sim build/rc/tabrix.toml ac --corner ss_hot --at low_gain=1
--samples 0`). NF in low gain reads 5.00 dB and mu 1.39 there on RC (noise and stab benches, same
command). Magic extracts no capacitance for a resistor's body, so the 98 um^2 of poly in each channel
hold, spread along its 19 kohm, is missing from both netlists.

The two halves are compared piece by piece on the RC netlist by `make wiring`
(measure/shunt_wiring.py, build/extracted/core.spice at this commit). Each piece of wiring runs from
one device terminal to the next: the MIM's bottom plate to the poly half, the poly half to the
switch's drain, and the switch's source to the labelled middle of swm.

| Shunt half | xp side | xn side | Mismatch | Target | Met |
|---|---|---|---|---|---|
| Bottom plate to the poly half | 12.47 ohm | 12.47 ohm | 0.00 % | 5 % | yes |
| Poly half to the switch | 24.17 ohm | 24.08 ohm | 0.38 % | 5 % | yes |
| Switch to the middle of the shunt | 13.44 ohm | 13.35 ohm | 0.68 % | 5 % | yes |
| Series wiring of the half | 50.09 ohm | 49.90 ohm | 0.37 % | 5 % | yes |
| Wiring capacitance of the bottom plate's net | 62.97 fF | 62.98 fF | 0.01 % | 2 % | yes |
| Wiring capacitance of the switch's drain net | 6.37 fF | 5.70 fF | 11.07 % | 2 % | no |
| Coupling of the load node to the bottom plate's net | 49.15 fF | 49.15 fF | 0.00 % | 2 % | yes |

The series wiring of the halves matches within 0.4 %. The switches' drain nets do not: swp carries
0.67 fF more than swn, where the low_gain route on the left passes the left channel hold and the
right riser couples to swp alone. It stands in signoff/pending (shunt-mirror).

## Extracted against schematic

The README's results come from `signoff run`, whose signoff/tabrix.toml simulates the core's
capacitance-only extraction, and core_nf from signoff/core.toml on the RC extraction. The table at the
end of this page is the RC extraction with the benches that run in minutes on it. S11 is worst at
ss_cold on both views, and the RC view, where the gate wiring damps the input, is the better-matched
one (README's results table against the table below).

dp (dn) carries 38 fF of wiring, against the 10 fF budget. Most of it, 21 fF, is to the device's own
source, between the interleaved drain and source columns inside the fingers, and it helps the match.
The drain-gate part (7.1 fF) and the drain-drain part (5.5 fF, the stacks and the m5 run beside the
axis) work the other way. S11 at ss_cold on the RC extraction (table below) read -8.99 dB before the
drains were brought out, so the route costs about 0.15 dB there, and the -9 dB budget is missed while
the -8 dB row holds.

M1 carries 2.1 % less current on the RC extraction than capacitance-only at tt (op bench; the
datasheet's dc table gives both). At the fingers the two views agree on V_GS within 1 mV, because the loop senses the pair's own
sources and MR's own source. The rest is V_DS. The RC netlist puts about 12 ohm in each load strip's
contact heads and 27 mV of drop on vdd, and xp sits 36 mV below its capacitance-only level.

The loop bench runs on the drawn core too, because eo and rs keep their names. The 9.2 fF of wiring
between the neighbouring eo and rs tracks costs about 10 dB of its gain margin (doc/bias-loop.md).

## RC extraction

`make rc` runs the ac, noise, stab and cmdm benches of signoff/tabrix.toml with the core and the
buffer on their RC extractions, at every corner and with 300 mismatch samples for cmdm, and writes
this table. It runs the model bench too, but not at tt, where the two-tone deck on the RC transistors
ran past signoff's 30 minutes once the buffer was drawn. The other benches (func, ip3, headroom, loop,
op, startup, iip2) are transients or repeat the model's two-tone deck per sample, and run on the
capacitance-only extractions only.

<!-- rc: generated by doc/tables.py -->
| Row | Limit | tt | ss_hot | ss_hot_rh | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| Voltage gain, input port to buffer output, least over 1.0-2.5 GHz | >= 11 dB | 17.23 | 15.97 | 17.39 | 18.82 | 16.74 |
| Noise figure from .noise, most over 1.0-2.5 GHz | <= 4.0 dB | 2.89 | 3.71 | 3.48 | 2.21 | 2.23 |
| Differential input reflection against 100 ohm, most over 1.0-2.5 GHz | <= -8 dB | -10.41 | -10.63 | -10.91 | -9.92 | -9.88 |
| Stability factor mu, least of differential and common mode over 10 MHz-20 GHz | >= 1.0 | 1.40 | 1.36 | 1.33 | 1.40 | 1.48 |
| Low gain: gain at 2 GHz below the high-gain gain at 2 GHz, same corner | 6 to 10 dB | 6.17 | 5.32 | 5.62 | 6.50 | 6.62 |
| Low gain: differential input reflection against 100 ohm, most over 1.0-2.5 GHz | <= -8 dB | -11.28 | -10.41 | -10.08 | -11.01 | -13.74 |
| Low gain: stability factor mu, least of differential and common mode over 10 MHz-20 GHz | >= 1.0 | 1.44 | 1.39 | 1.37 | 1.44 | 1.53 |
| Low gain: noise figure from .noise, most over 1.0-2.5 GHz | <= 8 dB | 4.05 | 5.00 | 4.86 | 3.16 | 3.02 |

Rows held at tt alone:

| Row | Limit | tt |
|---|---|---|
| Common-mode input to differential output at 2.4 GHz, every one of 300 mismatch samples (the worst of 300 lies near 3 sigma) | <= -30 dB | -41.38 |
| Noise figure, most over 1.0-2.5 GHz (stretch) | <= 3.0 dB | 2.89 |

Figures from build/rc/values.csv.
<!-- end rc -->

Every row holds on the RC extraction but the low-gain step at ss_hot and ss_hot_rh, which stands in
signoff/pending (low-gain-rc-step). The model rows, run at the four other corners, read at most
0.03 dB of gain error at 2 GHz, 0.24 dB of band gain difference (ss_hot_rh) and 0.19 dB of band NF
difference (ff_cold), against limits of 1.0, 0.5 and 0.3 dB (make rc, before the model bench's
corners were narrowed; its tt run was stopped at 30 minutes). The IIP3 bench on the RC view is a
record (`make ip3-rc`; datasheet, Third-order intercept, and Modes for low gain).

## The buffer

The buffer is drawn flat by layout/buffer.tcl, which `make layout` runs into build/layout/buffer.mag
(and buffer.gds). It is a mirror image about a vertical axis, with side B (xn, gb, outn) on the left
and side A (xp, ga, outp) on the right, and measures 92 um x 72 um. signoff/buffer.toml checks it:
DRC, LVS against build/xschem/buffer.spice, the extraction, and the buffer gain row on the RC netlist.

![buffer layout](plots/buffer_layout.png)

The plot shows the drawn layers of build/layout/buffer.gds (`make layout-plot`).

### Floorplan

The core is taken to lie below, sending xp and xn in from the sides, and the mixer above. Every port
is labelled on the cell's edge (x from the axis, y from the bottom edge):

| Port | Edge | Layer | Position (um) |
|---|---|---|---|
| xp, xn | right, left | m3, onto the coupling capacitor's bottom plate | y 41.0 to 43.0 |
| outp, outn | top | m3, the output strap | x 10.0 to 19.0 (outp), -19.0 to -10.0 (outn) |
| vbg | bottom | m3 | x -1.2 to -0.2 |
| vdd | bottom | m5 | x -0.8 to 0.8 |
| vss | bottom | m1, the vss rail | x 1.2 to 2.4 |

From the bottom up:

| Region | Contents |
|---|---|
| Bottom row | RFR (ten 1 um x 25 um strips) and RVG (two 1 um x 20 um strips) left of the axis, CVBG (20 um x 20 um) right of it, the vss rail along the edge |
| Middle row | CBB and CBA, 22 um x 22 um, each under its follower; vbg, fr and vdd run up the axis between them |
| Top row | MFB, MFR and MFA, each in its own p-well inside one deep n-well, with a p-tap guard ring on vss round it |
| Beside the wells | the sinks RKB and RKA, one 4 um x 33 um strip each |
| Outer columns | RBB and RBA, four 1 um x 40 um strips each, from the bottom of the middle row to the top |

The bias row is not symmetric about the axis. It carries only dc, and the wiring capacitances of the
two halves agree within 0.2 fF on the gates and outputs and 0.18 fF on xp and xn (Magic's extraction).

### Followers

Each follower has 30 fingers of 4 um x 0.15 um (nfet_01v8_lvt) with no dummies, and MFR is one such
finger. The sources are the even columns and step up to m2 at their top ends into a source bar, and
the drains step up at their bottom ends into an m2 bar that runs straight down onto the vdd rail
over the n-well frame. Both gate straps carry an m1 bus contacted at every finger, and m1 frames at
both ends join them. The frames rise to m4, and one m4 plate over the device joins them and runs down
onto the coupling capacitor's top plate, so the gate wiring is that plate. The output leaves the
source bar on a 9 um wide m3 strap straight up to the top edge and across to the sink's top head.

Each p-well has a p-tap ring, stacked into the source bar along its upper side, so the body sits on
the source (fr for MFR). The n-well frame round the deep n-well is 2 um wide, 0.5 um outside and
1.5 um inside its edge, with taps all round and in the two bars between the wells, all on vdd.

### The wells' junctions

Magic's sky130 technology has no device for a p-well in a deep n-well. It extracts 120 aF/um^2
between the two (`defaultoverlap` in sky130A.tech) and nothing for the perimeter, while the kit's
pw2dn junction at tt is 0.382 fF/um^2 and 0.360 fF/um at zero bias. layout/wells.py sizes that
junction from each drawn p-well's area and perimeter at 1.2 V of reverse bias (vdd less the outputs'
0.6-0.7 V at tt), takes off Magic's share and adds the rest to vdd. It writes two netlists, which
differ only in wire resistance: build/extracted/buffer_wells.spice from the RC extraction, which
signoff/buffer.toml signs off, `make rc` simulates and the IP ships, and
build/extracted/buffer_c_wells.spice from the capacitance-only one, which signoff/tabrix.toml
simulates because its transients would outrun CI on the RC netlist (doc/design-notes.md, Layout):

| Well | Net | Area | Perimeter | Junction at 1.2 V | In Magic's extraction | Added |
|---|---|---|---|---|---|---|
| MFA, MFB | outp, outn | 153.01 um^2 | 53.98 um | 54.88 fF | 18.36 fF | 36.51 fF |
| MFR | fr | 49.65 um^2 | 28.46 um | 20.80 fF | 5.96 fF | 14.85 fF |

tests/test_wells.py checks these values against the areas and perimeters in Magic's own extraction of
the layout. Note that the capacitor is linear and sized at tt. The kit scales the junction's area
term by 0.774 at ff and 1.189 at ss (0.982 at tt), which would move each output's junction by about
-9 fF at ff and +9 fF at ss.

### Results

The buffer gain bench (benches/buffer_gain.sp) drives xp and xn from 265 ohm per side at 1.03 V,
the x nodes' dc level at tt, loads each output with 150 fF and feeds vbg with 46.9 uA from vdd, the
drain current of the core's MP2 in the amplifier's operating point at tt (`signoff sim
signoff/tabrix.toml op --corner tt --schematic`). The gain is taken from v(xp) - v(xn) to
v(outp) - v(outn), least over 1.0-2.5 GHz, against a limit of -2.6 dB:

| Corner | Schematic |
|---|---|
| tt | -1.85 dB |
| ss_hot | -2.04 dB |
| ss_hot_rh | -1.72 dB |
| ss_cold | -1.54 dB |
| ff_cold | -2.03 dB |

The drawn buffer's figures (RC extraction with the wells, `signoff run signoff/buffer.toml`) are in
the README's results table, 0.16-0.23 dB below these. The schematic column comes from `signoff sim
signoff/buffer.toml buffer_gain --corner tt,ss_hot,ss_hot_rh,ss_cold,ff_cold --schematic`, which has
neither wiring nor well junction. On the extraction the outputs sit at 0.673 V at tt against 0.623 V
on the schematic, because the contact heads of RFR and RKA/RKB add about 9 % and 7 % to their
resistance (doc/design-notes.md, Layout).

## Input pad

Each input has one esd_pad, drawn by layout/esd_pad.tcl into build/layout/esd_pad.mag (65.4 um x
88.5 um, 5,788 um^2). The bond pad is a 65.4 um x 75.4 um plate of m5 with a 60 um x 70 um
passivation opening, the opening of the kit's own bare pad (sky130_ef_io__bare_pad), which the kit's
KLayout deck and Magic's full rules accept. Nothing is drawn under the pad. The kit's bare pad also
carries an m4 plate under the m5, and that plate alone adds 19.8 fF of pad to vss, which would take
the pad to 229.9 fF at ss_hot (doc/design-notes.md, Layout).

The two ESD diodes sit below the pad, each a single 10 um x 7 um junction (70 um^2, 34 um, as in
cells/esd_pad.sch) with contacts over its whole area and a via stack from m1 to m5 straight above it.
A short m5 strap joins each stack to the pad. The diode to vss (diode_pw2nd_05v5) has a p+ ring on
vss round it, which is the cell's only substrate tap. The diode to vdd (diode_pd2nw_05v5) sits in its
own n-well, 1.1 um beyond the junction, with an n+ ring on vdd round it.

| Port | Layer | Where |
|---|---|---|
| pad | m5 | the pad, label at its centre |
| vss | m1 | lower side of the p+ ring, x 14.2 to 25.8 um |
| vdd | m1 | lower side of the n+ ring, x 39.6 to 51.2 um |

The pad stays on a capacitance-only extraction (signoff/esd_pad.toml), since Magic's resistance
extraction can fail on a cell with no MOS. Magic gives 56.2 fF from pad to vss and 5.5 fF from pad to
vdd, 61.7 fF of pad metal in all against the 73 fF that the schematic used to carry as an ideal
capacitor. These values do not follow the cap corner. The pad_cap row (benches/pad_cap.sp) reads one
pad at 2 GHz at 0.078, 0.086 and 0.095 V, the ends of the inputs' dc range over the corners and the
tt level, and holds the largest, which is always at 0.078 V because the diode to vss dominates. The
dc currents are those of each diode from anode to cathode at 0.086 V. They include ngspice's gmin
(1 pS across each junction), which is nearly all of the diode to vdd's figure at tt and both figures at
the cold corners.

The row's limit is 225 fF. Its figures at every corner, with the diodes' dc currents, are in
doc/datasheet.md (Corner dependences), from `signoff run signoff/esd_pad.toml` on the
capacitance-only extraction of the drawn pad.

signoff/tabrix.toml simulates the drawn pad too. Against the schematic with its 73 fF capacitor, the
amplifier changes little, and S11 at ss_cold gains 0.06 dB because the drawn pad carries 11 fF less:

| Figure | Schematic pad | Drawn pad | Run |
|---|---|---|---|
| Gain, least over 1.0-2.5 GHz, tt | 17.77 dB | 17.77 dB | ac bench |
| S11, most over 1.0-2.5 GHz, tt | -8.51 dB | -8.58 dB | ac bench |
| S11, most over 1.0-2.5 GHz, ss_cold | -8.04 dB | -8.10 dB | ac bench |
| NF, most over 1.0-2.5 GHz, tt | 2.67 dB | 2.67 dB | noise bench |
| core_nf at tt (RC core) | 2.809 dB | 2.811 dB | core_noise bench, signoff/core.toml |

The ac and noise rows come from `signoff sim signoff/tabrix.toml ac|noise --corner C` with the
capacitance-only core, and the schematic column from a copy of that configuration whose esd_pad is the
former schematic, both with the schematic buffer. The whole amplifier with the drawn buffer and pads
is in the last section.

![input pad layout](plots/esd_pad_layout.png)

The plot shows the diffusion, li, m1 to m5 and the n-well of build/layout/esd_pad.gds (`make
layout-plot`).

## The amplifier with every cell drawn

Drawing the buffer and the pads moved every row by little, and every row of signoff/tabrix.toml and
signoff/core.toml is still met at every corner. The table gives each row's worst figure and its
corner before (buffer and pads simulated from their schematics, with 10 fF of output wiring, 5 fF of
gate wiring and 50 fF of well junction per side estimated on the buffer and 73 fF of pad metal on
each pad) and after. Both columns come from `signoff run` in a clean-clone CI run, the first at
5908feb and the second at 87c0677, with the core on its capacitance-only extraction except in
core_nf.

| Row | Limit | Schematic buffer and pads | Every cell drawn |
|---|---|---|---|
| gain | >= 11 dB | 16.44 (ss_hot) | 16.28 (ss_hot) |
| nf | <= 4.0 dB | 3.47 (ss_hot) | 3.50 (ss_hot) |
| s11 | <= -8 dB | -8.04 (ss_cold) | -8.46 (ss_cold) |
| mu | >= 1.0 | 1.36 (ss_hot_rh) | 1.28 (ss_hot_rh) |
| cm_to_dm | <= -30 dB | -39.47 (tt) | -38.15 (tt) |
| iip3 | >= -10 dBm | 1.15 (tt) | 0.55 (tt) |
| power | <= 20 mW | 17.11 (tt) | 17.11 (tt) |
| function_tt | >= 11 dB | 18.90 (tt) | 18.53 (tt) |
| function | >= 11 dB | 17.58 (ss_hot) | 17.20 (ss_hot) |
| model | <= 1.0 dB | 0.01 (ff_cold) | 0.01 (ff_cold) |
| nf_stretch | <= 3.0 dB | 2.67 (tt) | 2.69 (tt) |
| iip2 | >= 30 dBm | 32.65 (tt) | 31.62 (tt) |
| loop_pm | >= 45 deg | 93.23 (ss_cold) | 93.23 (ss_cold) |
| loop_gm | >= 10 dB | 30.50 (ff_cold) | 30.50 (ff_cold) |
| startup_settle | <= 800 ns | 586 (ss_cold) | 586 (ss_cold) |
| startup_supply_settle | <= 800 ns | 602 (ss_cold) | 605 (ss_cold) |
| headroom | >= 0.1 V | 0.13 (ss_hot_rh) | 0.13 (ss_hot_rh) |
| bias_hold | within +-10 % | 7.81 (ff_cold) | 7.81 (ff_cold) |
| model_band_gain | <= 0.5 dB | 0.18 (ss_hot_rh) | 0.22 (ss_hot_rh) |
| model_band_nf | <= 0.3 dB | 0.19 (ff_cold) | 0.19 (ff_cold) |
| core_nf | <= 4.0 dB | 3.60 (ss_hot) | 3.68 (ss_hot) |

The gain and the gain-based figures fall by about 0.15-0.4 dB, because the drawn buffer loses
0.16-0.23 dB more than its schematic (The buffer, Results). S11 at ss_cold gains 0.42 dB. Most of it comes
from the drawn buffer, whose input loads x differently from the schematic's estimates (S11 at tt
-8.43 dB with the schematic buffer less its estimated loads, -8.89 dB drawn, ac bench with the
schematic pad), and the drawn pad, with 11 fF less metal than the estimate, adds 0.06 dB. mu falls to
1.28 at ss_hot_rh, still well above 1.

The output noise at ss_hot, split by source with records/noise_split.py on the noise bench's run
(capacitance-only core), is:

| Source | 1 GHz, before | 1 GHz, after | 2.5 GHz, before | 2.5 GHz, after |
|---|---|---|---|---|
| M1A, M1B | 50.5 % | 50.0 % | 53.4 % | 51.7 % |
| gate wiring | 0.0 % | 0.0 % | 0.0 % | 0.0 % |
| source wiring | 0.0 % | 0.0 % | 0.0 % | 0.0 % |
| drain and load wiring | 0.0 % | 0.0 % | 0.0 % | 0.0 % |
| other core wiring | 0.0 % | 0.0 % | 0.0 % | 0.0 % |
| loads R_LA, R_LB | 17.7 % | 17.5 % | 6.4 % | 6.2 % |
| gate bias R_GA, R_GB | 0.3 % | 0.3 % | 0.4 % | 0.4 % |
| followers | 15.6 % | 16.5 % | 29.5 % | 31.5 % |
| follower sinks | 1.1 % | 1.2 % | 2.1 % | 2.2 % |
| follower bias | 1.4 % | 1.3 % | 0.5 % | 0.5 % |
| buffer wiring | - | 0.0 % | - | 0.0 % |
| primary loss | 9.0 % | 8.9 % | 0.5 % | 0.5 % |
| secondary loss | 0.2 % | 0.2 % | 1.8 % | 1.7 % |
| bondwires | 3.2 % | 3.1 % | 3.9 % | 3.8 % |
| pads | 0.0 % | 0.0 % | 0.0 % | 0.0 % |
| bias and the rest | 1.1 % | 1.1 % | 1.6 % | 1.5 % |

The followers' share grows from 15.6 % to 16.5 % at 1 GHz and from 29.5 % to 31.5 % at 2.5 GHz,
because the wells' junctions and the output wiring lower the buffer's gain while its own noise
stays. The pads make no noise, as before. On the RC view (core and buffer on their RC extractions,
the noise bench at ss_hot of `make rc`, before on the RC core with the schematic buffer) the split is:

| Source | 1 GHz, before | 1 GHz, after | 2.5 GHz, before | 2.5 GHz, after |
|---|---|---|---|---|
| M1A, M1B | 48.4 % | 47.0 % | 50.3 % | 46.9 % |
| gate wiring | 2.7 % | 2.7 % | 2.4 % | 2.2 % |
| source wiring | 1.8 % | 1.8 % | 1.6 % | 1.5 % |
| drain and load wiring | 0.6 % | 0.6 % | 0.3 % | 0.3 % |
| other core wiring | 0.5 % | 0.5 % | 0.3 % | 0.3 % |
| loads R_LA, R_LB | 15.9 % | 15.5 % | 5.8 % | 5.4 % |
| gate bias R_GA, R_GB | 0.2 % | 0.2 % | 0.3 % | 0.3 % |
| followers | 14.9 % | 15.5 % | 29.3 % | 30.4 % |
| follower sinks | 1.1 % | 1.0 % | 2.1 % | 2.0 % |
| follower bias | 1.4 % | 1.1 % | 0.5 % | 0.4 % |
| buffer wiring | - | 2.1 % | - | 3.6 % |
| primary loss | 8.5 % | 8.2 % | 0.4 % | 0.4 % |
| secondary loss | 0.2 % | 0.2 % | 1.8 % | 1.7 % |
| bondwires | 3.0 % | 2.9 % | 3.7 % | 3.5 % |
| pads | 0.0 % | 0.0 % | 0.0 % | 0.0 % |
| bias and the rest | 0.8 % | 0.8 % | 1.2 % | 1.1 % |

The wire resistors of the buffer's RC netlist now show as 2.1 % and 3.6 % of the output noise, and
the buffer as a whole takes 19.7 % and 36.4 %. Relative to
the noise factor at ss_hot (NF 3.68 dB at 1 GHz and 3.25 dB at 2.5 GHz on this view), that is 0.26
and 0.41 against the 0.12 budget (signoff/pending). On this view S11 at ss_cold now meets the -9 dB
budget (RC extraction table above), which the RC core missed with the schematic buffer (-8.84 dB).
