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
cross-coupled quad, B A over A B. We picked the quad over a single ABBA row because it lets the drains
of all four groups meet in one channel between the two rows, so each drain wire is one 14 um bar per
group plus a short crossing at the axis (dp crosses in m1, dn in m2). Sources leave on the outer sides
of the rows, in m2 tracks that run to m3 risers beside the quad, and the risers join the bottom plates
of the capacitors (sn on the left, sp on the right).

Every gate finger is contacted at both ends by a poly strap under li. The lower groups reach their own
capacitor on m4 directly. The upper groups are joined on their inner side and cross over on m4 above
the quad, ga to the left and gb to the right, with wires of equal length.

The replica finger MR sits between the upper groups, so it sees the same surroundings as the pair. Its
gate is tied to its drain in li, and vbr and rs rise in m3 to the bias tracks.

Each capacitor has its bottom plate (m3) on the source and its top plate (m4) on the gate, the way
round that costs the least noise.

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

C-only extraction (`signoff extract signoff/core.toml core`) puts 25.7 fF of wiring on dp (and on dn),
against the 10 fF budget. Most of it, 16.7 fF, is to the device's own source, between the interleaved
drain and source columns inside the fingers. Another 5.4 fF is to its own gate, mostly li contacts
beside the gate poly. Neither depends much on the arrangement of the groups.

The core_nf row of `signoff run signoff/core.toml` simulates the extracted core at every corner. The
other columns come from runs of the tabrix benches with the drawn core in place of the schematic (a
copy of signoff/tabrix.toml with the layout key for core, run with `signoff sim` outside CI). Both were
run on the bias with MJ and R0, and the noise bench of that copy gives the same NF as core_nf.

| Corner | S11 max, schematic | S11 max, drawn | Gain min, drawn | core_nf (limit 4.0 dB) | mu min, drawn |
|---|---|---|---|---|---|
| tt | -10.41 dB | -9.27 dB | 17.78 dB | 2.68 dB | 1.45 |
| ss_hot | -10.67 dB | -9.59 dB | 16.45 dB | 3.48 dB | 1.40 |
| ss_hot_rh | -10.34 dB | -9.55 dB | 18.38 dB | 3.24 dB | 1.36 |
| ss_cold | -9.50 dB | -8.68 dB | 19.48 dB | 2.04 dB | 1.45 |
| ff_cold | -10.83 dB | -9.19 dB | 17.23 dB | 2.05 dB | 1.58 |

Every row still holds, but S11 loses 0.8 to 1.6 dB, and ss_cold (-8.68 dB) misses the -9 dB
extracted budget. Removing single parasitics from the extracted netlist at ss_cold showed the
drain-to-gate capacitance as the cause (-9.24 dB without it), while the drain-to-source part helps
(-8.18 dB without it).

The loop bench runs on the drawn core too (a copy of the same kind with the loop bench and its rows),
because eo and rs keep their names. At tt its gain margin
is 31.8 dB at rdc = 1.0 against 41.3 dB on the schematic, and the phase margin is 91.7 degrees against
92.6 degrees. With the 9.2 fF of wiring between eo and rs taken out of the extracted netlist it reads
39.4 dB, so that coupling costs most of the margin. The eo and rs tracks are neighbours in the channel.

The gate poly over the channel is not in a C-only netlist. With both ends contacted it is about
0.65 ohm a side, and it is not added to the extracted netlist yet.

## RC extraction

<!-- rc: generated by doc/tables.py -->
<!-- end rc -->
