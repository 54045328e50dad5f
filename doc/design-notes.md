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
contact, 60 fingers: 2.6 ohm with 1.75 um fingers). The resistors later left the schematic, because LVS fails any ideal element, and
tests/test_core_netlist.py now checks that the core holds kit devices only.

## Benches and simulation

**Deep n-well junction model stalls the ramp.** The kit's parasitic pw2dn diode (model diodeint) on each
follower's isolated p-well stopped the supply-ramp transient near vdd = 1 V with "timestep too small".
Smaller steps and rshunt did not help. Gear integration did, but its numerical damping would hide the
ringing that the func bench looks for. We replaced the diode by its junction capacitance at the
operating point (50 fF from outp to vdd, estimated). The deep n-well itself stays in the layout plan.

**Slow start-up.** The 50 uA reference charges about 9 pF on vb (both C_G through R_G, plus the vb
decoupling), so the bias takes about 350 ns to settle after the ramp. The first func bench read power
at 150-250 ns (3.9 mW) and saw the output common mode still drifting at the CM kick, which read as an
11 dB ring-down. The bench then read power at 450-550 ns, kicked at 550 and 580 ns and started the
tone at 620 ns.

**func read power before the bias loop settled.** With the loop that holds V(rs) at the mean of sp and
sn, the startup bench shows M1's current entering its 1% band 440-735 ns after the start of the ramp
(ss_hot_rh is the slowest) and the supply current up to 740 ns. At tt the func bench read 15.67 mW
at 450-550 ns, against 16.22 mW settled, because the supply current was still 6% low at 450 ns. We
moved the power window to 800-850 ns, the kicks to 850 and 880 ns and the tone to 920 ns, and the run
now ends at 1050 ns and keeps nothing before 790 ns. The func run takes 27 s at tt instead of 20 s.
Two rows (startup_settle, startup_supply_settle) hold both settling times under 800 ns at every
corner and both dc resistances, so a slower bias fails there rather than in the power figure.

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

**IIP3 of the RC core read at a numerical floor.** The ip3 bench reads about 3 dB lower on the RC
core than on the capacitance-only one at -30 dBm a tone. Between -30 and -24 dBm the capacitance-only
core's IM3 rose 3.25 dB a dB, while the RC core's rose 2.2 dB a dB, so most of what the RC run reads
at -30 dBm is not third-order distortion. At -24 dBm the two views agree within 0.2 dB, and a one-off
run at -18 dBm (`signoff sim build/rc/records.toml ip3 --corner tt --at pin_dbm=-18`, and the same on
records/records.toml) read IM3 at -33.87 and -34.36 dBc, both 3.4 dB a dB up from -24 dBm. The IM3 at
-30 dBm sits near the transient's floor on both views: the record deck at -30 dBm, whose tone
amplitude differs from the bench's 14.142 mV only in the sixth digit, read +1.10 dBm on the
capacitance-only core against the bench's +1.18 dBm. The row stays where the specification puts it,
on the capacitance-only core at -30 dBm, and the datasheet gives the RC core's IIP3 at -24 dBm beside
both (records/ip3.sp, `make records`, `make ip3-rc`).

## Bias that follows the sources (corners and coil resistance)

The first cut copied the primary's dc drop with a poly resistor under the replica, so M1's current
followed both the coil model's dc resistance and the poly corner. The present bias senses the mean of
V(sp) and V(sn) through 9.6 k poly resistors into the gate of an error amplifier, which draws no dc
current, and holds the replica's source at that level.

**Error amplifier tail on the replica's source.** A first version fed the amplifier's tail from a
mirror whose nmos sat on the replica's source. It latched at power-up with pg pulled above the point
where the pmos mirror could conduct, and M1 stayed off. The pmos mirror is now fed from the ibias diode
(MN0, MN1) alone.

**A current sink under the replica.** With the replica's current set by a plain nmos sink (MK from the
ibias diode) and the amplifier driving the replica's gate, the sink's drain has to sit at V(sp), 27 to
92 mV. The sink then runs in triode, and the loop settled with M1 at 0.09 mA and the replica's source
equal to sense. The replica is now fed from the top (MP3, 50 uA into its diode) and MK works as a triode
resistor whose gate the amplifier sets. Op bench, schematic, tt: M1 2.86 mA at 1.0x and 3.01 mA at 0.3x
of the coil's dc resistance (+5.1 %). Over the five corners the change stays between +4.4 and +6.3 %.

**More replica current for NF.** MP3 at W = 22 (55 uA, M1 about +10 %) moved NF at ss_hot from 3.598 to
3.553 dB but S11 at ss_cold from -9.55 to -9.43 dB, which misses the -9.5 dB aim. Not taken. Doubling
the follower gate resistors (RBA, RBB to 7.7 k) and the M1 gate bias resistors (RGA, RGB to 5.8 k) halves
their noise for nothing: ss_hot NF 3.511 dB with S11 at ss_cold -9.51 dB (noise and ac benches,
schematic).

**Primary inductance for S11 at ss_cold.** S11 at ss_cold is worst at 2.5 GHz, where the input is
capacitive and the gain highest. L_P = 17 nH gave -9.48 dB and 21 nH -9.50 dB against -9.51 dB at
19 nH (ac bench, schematic), so L_P stays at 19 nH.

**A triode device in the loop.** The triode MK read -0.023 V on the headroom row at tt, which holds
every transistor to V_DS - V_DSsat >= 0.1 V. No sink under the replica can saturate at 27 mV, so MK
became MJ, an nmos follower from vdd into rs, with a 330 ohm poly resistor (R0) from rs to vss. MJ adds
up to about 200 uA, so that (50 uA + I_MJ) R0 equals V(sp). With a regular-threshold MJ the amplifier's
input MEA had 0.067 V at ss_hot, since eo sat one V_GS above rs; an lvt MJ brings eo down. The pmos
mirror (MP1, MP2, MP3, MET) was then widened to 40 um for its V_DSsat, which left MP2 at 0.092 V at
ss_hot_rh. Headroom bench, schematic: least 0.132 V (MP2, ss_hot_rh) over the five corners.

## Layout

**PMOS gate contacts too close to the diffusion.** The first script placed every gate strap's poly
contact 0.23 um from the diffusion, which passes for NMOS (0.19 um) but not for PMOS, where Magic asks
for 0.235 um (licon.9 with the p+ implant's enclosure). We moved the straps of every device out by
0.01 um.

**Drawn drains cost S11.** The drawn core read -8.69 dB S11 at ss_cold against -9.51 dB on the
schematic. Taking single parasitics out of the extracted netlist showed the drain-to-gate wiring
(5.4 fF a side, mostly li contacts beside the gate poly) as the cause. Moving the upper groups' gate
wires off the drains changed it by 0.03 dB only, so the figure stands; the row (-8 dB) still holds.

**Slow start-up on the drawn core.** With RVB at 1.9 k the drawn core's M1 current reached 1 % of its
final value at 790 ns at ss_hot_rh, 10 ns inside the 800 ns at which func reads power. The vb node
settles through the replica diode and RVB into CVB and both C_G, about 9 pF. RVB at 400 ohm brings it to
662 ns (startup bench, extracted, ss_hot_rh, rdc 1.0), and NF at ss_hot does not move (3.507 dB).

**A loop whose phase never reaches -180 degrees.** At ss_hot_rh with 0.3x dc resistance the loop's
phase stayed above -178 degrees up to 20 GHz, and the loop bench stopped with an error for want of a
gain margin. measure/loopgain.py now reads the gain margin where the phase lags most and says so in a
note (51.6 dB there on the schematic).

**Wiring resistance that the C-only netlist hid.** The first drawing was signed off on a
capacitance-only extraction. Its RC extraction put 53.6 ohm between ga (gb) and the 60 finger gates,
because each 30-finger group's straps were poly and li, joined to m1 through one li link and one
contact, and 4.0 ohm between sp (sn) and the finger sources, most of it a 0.6 um m2 track across the
quad. NF at ss_hot read 4.54 dB on that netlist against 3.48 dB C-only, over the 4.0 dB row. We gave
every strap an m1 bus contacted at each finger and joined at both ends, moved the source and drain
columns onto m2 through vias at their own ends so that no m1 crosses a strap, gave each source group
its own m3 strap, and made core.toml judge core_nf on the RC extraction. NF at ss_hot on RC now reads
3.60 dB (noise bench on the RC core, tt 2.81 dB).

**Dummies in the headroom bench.** The dummy fingers sit with drain, gate and source on sp (sn).
LVS drops them as shorted devices, but the extracted netlist keeps them, and the headroom bench,
which reads every MOS of the netlist, found V_DS - V_DSsat = -0.043 V at tt on one of them. A device
whose drain and source are one net carries no current, so the bench now leaves such devices out
(162 of 170 are read) and fails on a MOS card with fewer than four nodes. Headroom bench, extracted,
tt 0.30 V, ss_hot_rh 0.13 V.

**A stack with one cut a level.** The first frames rose to m4 through 0.5 um x 0.6 um stacks, one cut
a level, about 11 ohm each. The gate wiring read 5.9 ohm a side. Stacks as long as the frames allow
brought it to 4.6 ohm.

**Crossings that made the input unbalanced.** The first repaired drawing ran the lower groups' source
straps on two bands below the quad, sp on the near one over the other group's m2 bar and sn on the far
one, and the gate lines above on two tracks, ga near and gb far. sp and sn then differed by 4.3 fF to
their surroundings, and the cmdm record with no mismatch read -38.6 dB at tt. Each net now runs near
on its own half and far on the other, swapping at the axis, and the same record reads -56.3 dB
(`signoff sim records/records.toml cmdm --corner tt --samples 0`, capacitance-only core).

**Shorter drain contacts cost S11.** Contacting each drain column only over its last 0.62 um cut the
drain-gate coupling from 7.9 to 6.0 fF a side, but the drain-source coupling also fell from 19 to
8 fF, and that one helps the match: S11 at ss_cold went from -8.88 to -8.64 dB (ac bench, RC core).
Not taken.

**Two rows of source contacts.** Source regions 0.7 um wide with two rows of contacts brought the
source wiring from 1.9 to 1.3 ohm, and the gap between NF on the RC and the C-only extraction to
0.09-0.12 dB. The quad grew by 15 um, the capacitors moved out, and the source junctions gained about
17 fF a side: S11 at ss_cold fell to -8.25 dB (ac bench, RC core), too close to the -8 dB row. Not
taken.

**S11 at ss_cold on the RC core.** The repaired core read -8.90 dB at ss_cold, worst at 2.5 GHz,
against the -9 dB budget (the row is -8 dB). Moving the drains' crossings over the gate buses from m2
to m3 brought it to -8.99 dB. L_S = 13 nH gave -8.98 dB but NF at ss_hot 3.62 dB,
over its 3.6 dB budget; L_S = 16 nH gave 3.54 dB and -8.38 dB. L_P = 17 and 18 nH made S11 worse
(-8.74, -8.76 dB). L_S stays at 14 nH and the budget stays missed (ac and noise benches, RC core).

**Transients on the RC core.** Magic's RC netlist of the core holds about 950 nodes and 5,800
resistors against about 150 nodes C-only. A 5 ns piece of the ip3 deck ran 61 s on it against 4.4 s
(plain ngspice, tt), the func bench did not finish in signoff's 30 minutes at tt, and the model's
two-tone block bench took 7.5 minutes, which iip2 would repeat for each of 300 samples. KLU brought
the ip3 piece to 23 s but cannot serve the noise benches. signoff/tabrix.toml therefore keeps the
capacitance-only core, and `make rc` runs ac, noise, stab, cmdm and model on the RC core (doc/layout.md).

**Gate and source budgets taken by the fingers.** The gate wiring read 4.6-4.9 ohm a side against its
2 ohm budget and the source wiring 1.8-1.9 ohm against 1 ohm (make wiring). Counted at the kit's
values, 60 fingers of 1.75 um fed from both straps are 1.01 ohm of gate poly and their 160 strap
contacts 0.95 ohm, and the 160 source contacts are 1.16 ohm, so no wiring can meet either budget
(doc/layout.md). We drew 1.0 um fingers once, four groups of 52 (104 um a side). The gate wiring fell
to 2.9-3.2 ohm, but the source wiring rose to 2.3-2.4 ohm, since a 1.0 um column holds two contacts
instead of five, and dp gained 10 fF. NF at ss_hot read 3.86 dB against 3.60 dB and S11 at ss_cold
-8.95 dB against -8.99 dB (core_noise and ac benches, RC core). Part of the NF is the bias: the
replica's 1.75 um finger no longer matches the pair's, and M1 lost 14 % of its current at ss_hot.
On the schematics that alone costs 0.23 dB (3.51 against 3.74 dB, core_noise with `--schematic`).
With ibias raised to 61.1 uA, which brings M1 back to 2.72 mA, the 1.0 um core still read 3.69 dB
(plain ngspice on copies of the core_noise and op decks at ss_hot). Not taken. The budgets stay
listed in signoff/pending.

**Drains that ended inside the quad.** dp and dn were labelled in the channel between the rows, where
the gate lines, the source bands and the capacitors' plates closed every way out, and their route to
the coils was in no extraction. They now end on two m3-m5 stacks beside the axis and run down in m5 to
the bottom edge. The route added about 7 fF to each drain (2 fF more to dn and to vss, 0.4 fF more to
the own gate), and S11 at ss_cold on the RC core went from -8.99 to -8.89 dB. A jog of the m5 run
outwards over the other side's lower gate line took 1.1 fF off dp-dn and gave -8.84 dB. A longer jog
(1.9 fF of drain to the other gate) read -8.83 dB and was not taken (ac bench, RC core, ss_cold).

**Halves that were not mirror images.** At the axis dp stayed in m3 while dn dropped to m2, sn to m4
and gb to m3, and the vss, rs and vbr risers crossed only the inner (B) load strips: drain wiring 2.18
against 4.01 ohm, xp 7.65 against 9.31 fF, cmdm with no mismatch -40.5 dB on RC. A crossing of two
mirrored nets always has one on top at the axis, so both nets of each pair now cross through the same
cuts (two via3, or one via3 and one via4), the loads sit B B A A, and the risers over them come in
mirror pairs. The first such drawing read 9 % apart on the drains, because dp's two groups reached m5
through two stacks and dn's through one with a single via4 cut; a taller dn stack and an m4 column
under dp's brought it to 2.4 %. cmdm with no mismatch now reads -50.8 dB at tt on RC.

**The output route beside the gate resistors.** xp and xn first left on m5 just above the capacitors,
over the heads of R_GB (R_GA) on the gate side: 3.0 fF from xp to gb. They now cross the resistors'
bodies at y = 40 um, and the coupling is 0.12 fF.

**A replica sensed at the capacitor plates.** The loop took V(sp) at the capacitors' bottom plates,
one wiring drop below M1's sources, and MEA's gate and MR's current shared the rs track, so M1 carried
2.765 mA on RC against 2.878 mA C-only at tt. MR is now two fingers with dummies, sensed by Kelvin taps
from the pair's source bars and by its own sense line to MEA, with twice the current (MP3 doubled, R0
halved, MJ doubled to keep its V_GS). V_GS at the fingers then agrees within 1 mV between the views,
but M1 still reads 2.817 mA on RC (-2.1 %): the load strips' contact heads and the vdd wiring take
36 mV off xp on RC. Heads with three rows of contacts instead of one brought that from 56 mV and the
current from -2.6 %. The 1 % target is not met.

**A label that moved the buffer's output onto its p-well.** The first buffer drawing labelled each
isolated p-well with its net (outp, outn, fr), so that layout/wells.py could find it. Magic then
placed the net's name, and with it the port, on the well, and the RC netlist reached outp through the
p-well's resistance. The buffer gain row read -3.23 dB at tt (-1.54 dB from gate to output at 1 GHz
and -2.66 dB at 2.5 GHz). The nets now sit in a cell property (well_nets, a point inside each well)
that extraction ignores, and the row reads -2.05 dB at tt (buffer_gain bench, RC extraction).

**Contact heads in the buffer's bias resistors.** RFR is ten 25 um strips, and each head with one row
of contacts added about 100 ohm on the RC netlist. fr rose from 0.599 V to 0.694 V, and outp with it.
Three rows (1.2 um heads) cut the excess to about 9 % (fr 0.657 V). Heads of 2.0 um read 0.665 V,
since the longer head poly outweighs the added contacts. The sinks RKA/RKB were first two 16.5 um
strips each with one row of contacts, returning to vss through the guard ring. They read 470 ohm
against 403 ohm on the schematic (24.8 ohm in the join, 12.8 ohm at the output head and 28.8 ohm of
vss wiring), and the supply current fell by 0.35 mA. Each sink is now one 33 um strip with three rows
of contacts and a wide m1 plate from its lower head to the vss rail: 431 ohm, and the follower current
lies within 1 % of the schematic's. Both resistors keep their schematic sizes, so the outputs sit
about 50 mV above the schematic's level at tt (0.673 V against 0.623 V, buffer_gain bench).

**The amplifier's transient on the buffer's RC netlist.** Magic's RC extraction of the buffer holds
5,073 resistors among 482 nodes, nearly a complete network within outp, outn, vdd and the gates,
with values up to 3e11 ohm. The func bench on it had not finished after signoff's 30 minutes at tt,
and a 10 ns piece of its deck ran 25 s against 1.5 s with the schematic buffer and 4 s with a
capacitance-only one (plain ngspice, tt). Thinning the network (each resistor at least 100 times
the rest of its network between its ends dropped, 2,963 in all, effective resistances within 6.7 %)
brought that piece to 10 s, but func at tt still took 19 min 23 s, too little margin for CI's 30
minutes with every corner running at once. signoff/tabrix.toml therefore simulates the buffer's
capacitance-only extraction with the same wells, as it does the core, and the RC netlist (unthinned)
is what signoff/buffer.toml signs off, `make rc` simulates and the IP ships.

**The model bench at tt on the RC buffer.** With the buffer's RC netlist beside the RC core, the model
bench of `make rc` at tt, whose two-tone check deck runs on the transistors, ran past signoff's 30
minutes (with records, model cards and the RC IIP3 runs beside it), and `make rc` stopped there. The
other four corners finished. `make rc` now runs the model bench at those four corners only, and the
datasheet's model-against-transistor figures at tt come from the capacitance-only cells
(`make model-cards`).

**Via stacks drawn right to left.** layout/buffer.tcl first drew the mirrored output stacks with
x1 > x2, and the cuts came out larger than their metal (met3.4). The buffer's copy of `stack` now
sorts its corners.

**The kit's bare pad is too heavy.** A first trial of the pad followed sky130_ef_io__bare_pad, with an
m4 plate under the m5 and a ring of via4. The m4 plate sits nearer the substrate than m5, and Magic
gave 76.0 fF from pad to vss against 56.2 fF for m5 alone, which puts the pad at 229.9 fF at ss_hot
against the 225 fF row. The pad is m5 alone with the bare pad's 60 um x 70 um opening.

**A shield under the pad.** An m4 plate on vss under the whole pad passes DRC and LVS and takes the
pad to 495.6 fF at tt (pad_cap bench), since m5 couples to m4 about ten times as strongly as to the
substrate. We draw no shield, and tests/faults/pad_shield.patch keeps the case as a fault for the
pad_cap row.

**Pad metal gone from the core's noise bench.** benches/core_noise.sp includes the pads from
build/include/esd_pad.spice, which was the schematic's netlist. Once the ideal 73 fF capacitor left the
schematic, core_nf would have been judged on bare diodes. The bench now includes the pad's extraction
(`signoff extract signoff/esd_pad.toml`) and the buffer's RC netlist directly, and core_nf at tt read
2.811 dB on the drawn pad against 2.809 dB with the old schematic pad.

**A pad test that could not fail.** tests/test_esd_pad.py compared the pad's capacitance in farads with
pytest.approx, whose default absolute tolerance (1e-12) covers any femtofarad value. Its deck also
instantiated nothing once the netlist was a real subcircuit, and 0 F passed. The deck now places the
pad and the test compares in fF (188 fF within 5 %).

## Model

**The input shorted by a branch shared with a contribution.** The first model drew the primary's
feedback as a current n k i_S into the node between the loss and L_P, on the same node pair as the
inductor's voltage branch. OpenVAF took both as one branch, and the input read 2.5e-5 ohm. The
windings are now written as coupled inductors (L ddt(I) + M ddt(I) of the other winding) on branches
that carry no other contribution. The known-answer deck then read 22.49 dB and 100.1 ohm, as by hand.

**IIP3 from the core alone.** With second- and third-order terms in the input pair only, the model
read +6.9 dBm against +0.56 dBm on the transistors at tt. A copy of the check deck that also saves x
gave +4.6 dBm at x, so the followers set most of the IM3. The follower got its own terms from a
two-tone block bench, and the model now reads +0.34 dBm.

**An unsettled follower.** A 7.5 ns two-tone run read b3 30 % low and b2 4 % apart between two
identical halves, which alone would have set the nominal IIP2 near +39 dBm. The followers' gates
shift their dc through R_B with a time constant near 10 ns. The run is now 45 ns at a 4 ps step,
read over the last 10 ns, where b2 matches between halves within 0.1 %.

**Halves that cancel.** The first IIP2 script failed whenever the differential IM2 bin sat near the
floor, so 11 of 300 mismatch samples gave no figure, although each came from halves that cancel
rather than from a model without a2. The script now asks for the IM2 at each output alone, where an
odd-only model shows none, and gives the floor's bound where the halves cancel.

## Includable netlist

**Names that a testbench can take.** The first build/ip/tabrix_ip.spice kept the project's subckt
names (core, buffer, esd_pad, xfmr, bondwire) and the global parameters winding and rdc. A testbench
with its own `buffer` and `core` kept its own and ngspice only warned of the redefinition. With the
testbench's cells on other ports (tests/cases/ip_clash.sp) the run then stopped with "incomplete or
empty netlist". A global `.param rdc` in a testbench changed the coils. ip/netlist.py now prefixes every
subckt but tabrix with `tabrix_` and makes the global parameters parameters of tabrix. The project's
top keeps them global, since every bench sets rdc by a .param after the include, and a subckt
parameter's default would have hidden that value from the coils.

**The shipped core was not the simulated one.** `make ip` took the core from `signoff extract
signoff/core.toml`, while `make rc` let signoff extract an RC copy of signoff/tabrix.toml itself. The
two are different netlists of one layout, because signoff's Magic script for the analog kind runs
`extresist simplify off` and the one for the models kind does not (signoff/pending gives the counts
and the CM to DM that moved). Magic also numbers the nodes anew on every extraction, so no two
extractions agree as text. The core is now extracted once, by the Makefile into
build/extracted/core.spice, and every RC consumer names that file as the core's `extracted` netlist:
signoff/core.toml (core_nf), the RC copies that `make rc` and `make records` write, `make wiring` and
`make ip`. The strap fault's build re-extracts it. `make shipped` (ip/check_shipped.py) compares the
IP's cells card for card with the cells.spice of the sign-off's runs.

**Corners that a user could not rebuild.** The kit's `.lib sky130.lib.spice ss` gives slow devices
with typical resistors and capacitors, while the benches' ss_hot has low poly resistance. A testbench
outside the project needed the include lines of a run folder's run.sp to reach the same corner.
`make ip` now writes build/ip/tabrix_corners.lib with a section for each corner, taken from the
headers that signoff writes (ip/corners.py checks each one against signoff/tabrix.limits.toml), and
`make example` runs at tt and ss_hot from it.

**Compliance stated from the signed-off view.** The README asked the reference to hold 50 uA with up
to 0.98 V on ibias, from record dc on the capacitance-only core. The IP ships the RC core, where the
pin sits higher at ss_hot, above that figure. The dc levels and the compliance are now generated from
record dc on the RC copy of records/records.toml at every corner (doc/figures.toml), beside the
capacitance-only ones.

## Power-down

power_down at vdd turns on four NMOS switches that pull ibias, eo, vb and vbg to vss (cells/core.sch,
MSI, MSE, MSB and MSG). The powerdown bench steps the amplifier from normal operation into
power-down, reads the current into vdd 10 us later and lets it wake up again.

**Fewer than four switches.** We left each switch out in turn (powerdown bench, schematic, the current
into vdd 10 us after power_down rises):

| Left out | tt | ss_hot |
|---|---|---|
| none | 0.005 uA | 0.013 uA |
| MSI (ibias) | 217 uA | 521 uA |
| MSE (eo) | 162 uA | 36.5 uA |
| MSB (vb) | 5.96 uA | 6.27 uA |
| MSG (vbg) | 7.75 uA | 4.41 uA |

Without MSI the reference, still driven from its own supply, keeps the PMOS mirrors on, and they feed
the other three switches. Without MSE, eo keeps its charge and MJ goes on feeding R0. Without MSB or
MSG, M1 or the followers fade out through the replica diode's subthreshold current and still draw
4-8 uA after 10 us, inside the 10 uA row by less than a factor of 2. All four stay.

**A power-down current read at one point.** The first bench read the supply current at the 10 us
point and got -13 nA at tt. Trapezoidal integration alternates i(vdd) by about 20 nA from step to
step around a mean near 5 nA, and a negative figure fails a row that has only a maximum. The script
now takes the mean over the microsecond before the 10 us point, which errs high while the leakage
still falls: 3.8-13.5 nA over the corners, against 0.37-8.8 nA from an op analysis in power-down.
The figure, a few thousandths of a uA, also looked to signoff like a value without its unit's
prefix, so the bench lists it in as_printed.

**The wake-up's time step.** At tt, maximum steps of 0.5, 2, 5, 10 and 20 ns read the M1 wake-up at
380.08, 380.04, 379.92, 379.59 and 377.76 ns. The bench takes 10 ns, within 0.5 ns of the finest,
and runs 3.5-4.3 s a corner (ngspice alone, 1.1 s of it loading the netlists).

## Touchstone files and the xschem testbench

**Dc blocks of 1 F cost precision.** The first port runs of ip/touchstone/network.sp put 1 F in series
with every port. On the resistor stand-in of tests/test_touchstone_run.py the S-parameters then came
out up to 4e-5 off the answer from the stand-in's admittance matrix near 6 GHz, and on the amplifier
at tt the noise fit left up to 3.6e-5 of F at some frequencies (2.35 GHz the worst), where most
points left 1e-7. With 1 uF blocks both fell to the 1e-7 level. The blocks' impedance does not
enter the results, because S and the source impedance are taken from the voltages and currents at the
port nodes.

**Loop counters in ngspice's control language.** The source networks were first stepped with a `let`
counter and vectors of values. A vector made by `let` belongs to the plot that was current, so after
the first `ac` the counter was gone and the loop stopped with "no such variable" while ngspice still
exited with status 0. The networks are now list variables (`set rside = ( ... )`, read as
`$rside[$source]`), and ip/touchstone/run.py fails a run whose log holds an error line.

**The read-back limit at half a printed digit.** The first read-back check of the Touchstone files
allowed S to differ from what was written by exactly half a unit in the 13th significant digit. On the
resistor stand-in of tests/test_touchstone_run.py the .s2p then failed at 1.0 times that limit,
because the decimal that skrf parses is rounded once more to the nearest double. The limit now adds
four float epsilons of each value, and the amplifier's files read back at 0.99-1.00 of it.

**xschem did not find the symbol.** Netlisting ip/xschem/tabrix_tb.sch from the project's top folder
wrote "xlna - tabrix IS MISSING" in place of the instance, because tabrix.sym is on no library path of
the kit's xschemrc. xschem also looks in its working folder, so `make xschem-example` runs it in
ip/xschem, and the target fails on that message.

## Low-gain mode

**The off shunt costs more than 0.3 dB.** The gain at 2.5 GHz is steep in the x nodes' capacitance:
ideal capacitors from xp and xn to vss took 0.165 dB for each 10 fF at tt and about 0.2 dB at
ss_hot_rh (ac bench on the capacitance-only cells), so the 0.3 dB budget leaves about 18 fF a side.
An off shunt loads x with everything behind its MIM, and the MIM's bottom plate alone is 0.8 % of
its capacitance (Magic's m3 area and fringe to substrate). The low-gain step, in turn, needs the MIM's
reactance small at ff_cold (low MIM corner) and the switches strong at ss_hot. With estimated
plates, a 20 um MIM and one 8 um switch gave a 6.3 dB step at ff_cold for 0.40 dB at ss_hot_rh, and
an 18 um MIM held 0.34 dB for a 5.4 dB step. The drawn shunt (24 um MIMs, two 10 um switches) takes
0.39-0.56 dB (shunt_off bench at every corner, capacitance-only cells), and the row stands in
signoff/pending. By the same slope, a 4 pF MIM with a 22 um switch, about 47 fF behind the MIM,
would cost about 0.8 dB.

**A linear shunt gives no IIP3.** With an ideal 95 ohm resistor in place of the switch, the low-gain
step was 8.6 dB at tt and IIP3 0.16 dBm, the high-gain figure. The input pair makes the third-order
product, and its input-referred value does not depend on the load. The triode switch's own
third-order term works against the pair's, so IIP3 in low gain rests on the switch's share of the
shunt's resistance. With the shunt added to the extracted amplifier as kit devices and estimated
plates, it read 3.6, 5.1 and 7.9 dBm
for two series switches of 12, 10 and 8 um at a 24 um MIM, and 3.1 to 4.3 dBm for one switch of 4 to
8 um at a 22 um MIM. We keep the poly halves short (12 ohm) for this reason, and the 10 um switches
are a compromise with the step at ss_hot. The drawn shunt reads 6.18 dBm at tt (ip3 bench). The
cancellation is not held at the other corners.

**No room for one switch on the axis.** The input pair, the loads, the bias rows and the decoupling
capacitors fill the axis from the bottom edge to the top. The shunt is therefore two switches in
series, one beside each MIM, whose middle net is the axis of the shunt and crosses the cell in m5.
Each switch is twice as wide as one switch of the same resistance would be, which costs about 0.09 dB
more in high gain than a single switch with its two drains wired across (estimated).

**The first off-shunt bench read 0.17 dB.** Removing the two MIM devices left Magic's 49 fF of plate
coupling between x and the bottom plate, so the "bare" run still carried most of the shunt. The bench
now moves those capacitors behind the probe with the MIM and removes them with it, and reads 0.48 dB
at tt for the same layout.

**One row of head contacts.** With one row of contacts in each head, each poly half put 19 ohm of
contact in series at either end on the RC netlist, and the step at ss_hot was 5.07 dB on RC against
6.27 dB capacitance-only. Three rows bring a head to 12.4-13.4 ohm, and the halves were cut from
24 to 12 ohm. The switches' own contact columns (10.8 ohm on the drain, 13.4 ohm to swm) remain, so
the RC step at ss_hot is 5.32 dB against 6.60 dB. Wider switches would close this but cost more
off-state gain and, past about 10 um, low-gain IIP3 at tt.

**P1dB hardly rises in low gain.** The P1dB record read -9.9 dBm in high gain and -8.4 dBm in low
gain at tt (records p1db and p1db_low_gain, capacitance-only cells), although IIP3 rose from +0.5 to
+6.2 dBm. The input stage compresses first: at -8 dBm the differential input current peaks near
1.8 mA against M1's 2.9 mA of bias, and the shunt only acts after M1's drain. The low-gain mode
therefore buys linearity against small out-of-band tones (IIP3), not a larger blocker at the input.
A higher P1dB needs more current in M1 or an attenuator ahead of it, and neither is in this design.
The record first swept to +4 dBm for low gain, and levels from -3 dBm up stopped with a timestep too
small at a bondwire node in either mode. It now stops at -5 dBm, where both modes are compressed by
about 3 dB.

**Low-gain IIP3 on the RC view.** The two-tone bench on the RC core and buffer (make ip3-rc) reads
+1.75 dBm in low gain at tt, against +6.21 dBm on the capacitance-only cells and the 4 dBm row. The
cancellation rests on the switches' share of the shunt's resistance, and on RC the contacts add about
50 ohm a half that do not bend. Fewer contact ohms (more rows, or the switch split into fingers with
contacts on both sides) would help both this and the RC step; it was not tried.

**The shunt's drain nets are not mirror images.** Compared piece by piece on the RC netlist
(measure/shunt_wiring.py, `make wiring`), the two halves' series wiring matches within 0.4 %, but swp
carries 0.67 fF more wiring capacitance than swn. The low_gain route enters on the left, passes the
left channel hold and leaves the right riser alone beside swp. The fix is a matching stub or a route
that crosses both holds alike; it was not drawn, and the row stands in signoff/pending.

**make rc stopped before its table.** With the low-gain rows in signoff/tabrix.toml, `make rc` runs
them on RC too, and the step missed at ss_hot. signoff sim then exits non-zero, and the target
stopped before the model bench and the table of doc/layout.md. It now keeps the sim's status, writes
the table and fails at the end.

**Two switches named MSB.** The power-down switch on vb and the second low-gain switch were both
named MSB when the two were added side by side, and the schematic then held two instances of one
name. The low-gain switches are MSWA and MSWB, and the lab_pin labels of the shunt were renumbered
past the power-down block's.

**Layout checks.** The first drawing missed the MIM bottom-plate spacing to the cross-coupling
capacitors (capm.2b, 1.2 um), had no p tap within 15 um of the switches (LU.2), and drew slivers of
m5 where a mirrored stack was given its corners in reverse order. The MIMs moved up by 0.5 um, each
switch got a tap on its vss line, and the stack procedure now orders its corners.
