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
| Above the capacitors | R_GA/R_GB (three 40 um strips), R_SA/R_SB (three 33.3 um strips), R_VB (two 20 um strips) |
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

## Extracted against schematic

C-only extraction puts 26 fF of wiring on dp (and on dn), against the 10 fF budget. Most of it, 16.7 fF,
is to the device's own source, between the interleaved drain and source columns inside the fingers;
5.4 fF is to its own gate, mostly li contacts beside the gate poly. Neither depends much on the
arrangement of the groups.

Runs of the tabrix benches with the drawn core in place of the schematic (a copy of
signoff/tabrix.toml with the layout key for core, run with `signoff sim` outside CI):

| Corner | S11 max, schematic | S11 max, drawn | Gain min, drawn | NF max, drawn | mu min, drawn |
|---|---|---|---|---|---|
| tt | -10.42 dB | -9.29 dB | 17.77 dB | 2.68 dB | 1.44 |
| ss_hot | -10.68 dB | -9.60 dB | 16.44 dB | 3.49 dB | 1.40 |
| ss_hot_rh | -10.36 dB | -9.57 dB | 18.37 dB | 3.25 dB | 1.35 |
| ss_cold | -9.51 dB | -8.69 dB | 19.47 dB | 2.04 dB | 1.44 |
| ff_cold | -10.83 dB | -9.19 dB | 17.23 dB | 2.05 dB | 1.58 |

Every row still holds, but S11 loses 0.8 to 1.6 dB, and ss_cold (-8.69 dB) misses the -9 dB
extracted budget. Removing single parasitics from the extracted netlist at ss_cold showed the
drain-to-gate capacitance as the cause (-9.23 dB without it), while the drain-to-source part helps
(-8.16 dB without it).

The gate poly over the channel is not in a C-only netlist. With both ends contacted it is about
0.65 ohm a side, and it is not added to the extracted netlist yet.
