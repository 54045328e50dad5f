* Tabrix top level for the records, with what changed from CG LNA-1 as parameters

.include ../models/bondwire.spice
.include ../models/xfmr.spice

* winding capacitance scale, 1 for the nominal estimate (5 fF/nH, 20 fF between windings)
.param winding=1

* dc resistance of each winding as a fraction of its 2 GHz loss (0.3 to 1)
.param rdc=1

* what changed from CG LNA-1, at Tabrix's values
* The defaults give netlist/tabrix.spice (tests/test_records.py), and a record changes them with
* signoff's --at, whose .param comes after this file. Elements are switched by value because an
* .if stops ngspice from dropping unused models, and some of the kit's models read parameters that
* its typical corner never defines.
.param coil_q=8
.param primary=19n
.param secondary=14n
.param dc_kept=0

* input network imbalance for the common-mode records: extra pad capacitance on one side (F) and
* each bondwire's inductance as a multiple of 1 nH, none by default
.param pad_p=0
.param pad_n=0
.param bond_p=1
.param bond_n=1

* temperature coefficient per K from 27 C of the coils' and bondwires' loss resistors, none
* by default (aluminium is about 0.003)
.param metal_tc=0

.subckt tabrix rfp rfn outp outn ibias low_gain power_down vdd vss

* package and pads
* The pads stay wired straight to sp, because even a 0 V source in series with one moves M1's
* current by 0.8 uA. The record without pads swaps the esd_pad cell instead (records.toml).
xbwp rfp sp bondwire q={coil_q} lb={1n*bond_p} tc1={metal_tc}
xbwn rfn sn bondwire q={coil_q} lb={1n*bond_n} tc1={metal_tc}
xpadp sp vdd vss esd_pad
xpadn sn vdd vss esd_pad
cpxp sp vss {max(pad_p, 1e-21)}
cpxn sn vss {max(pad_n, 1e-21)}

* transformers: primary from source to vss, secondary from drain to load
xtp sp pdp dp sdp xfmr lp={primary} ls={secondary} cwind={5f*winding} cmutual={20f*winding} rdc={rdc} q={coil_q} tc1={metal_tc}
xtn sn pdn dn sdn xfmr lp={primary} ls={secondary} cwind={5f*winding} cmutual={20f*winding} rdc={rdc} q={coil_q} tc1={metal_tc}

* At dc_kept=1 the windings keep the dc resistance that they have at Q = 8, bypassed at RF, so
* that M1's bias stays where it is at any coil_q. At 0 these are 1 uohm.
rdpp pdp vss {dc_kept ? 6.283185307*2g*primary/8 : 1u}
rdpn pdn vss {dc_kept ? 6.283185307*2g*primary/8 : 1u}
rdsp sdp xp {dc_kept ? 6.283185307*2g*secondary/8 : 1u}
rdsn sdn xn {dc_kept ? 6.283185307*2g*secondary/8 : 1u}
cdpp pdp vss 1n
cdpn pdn vss 1n
cdsp sdp xp 1n
cdsn sdn xn 1n

xcore sp sn dp dn xp xn vbg ibias low_gain power_down vdd vss core
xbuf xp xn outp outn vbg vdd vss buffer
.ends tabrix
