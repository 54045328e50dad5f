* Tabrix top level with lossless coils (q = 1000), the windings' nominal dc resistance kept

.include ../models/bondwire.spice
.include ../models/xfmr.spice

* winding capacitance scale, 1 for the nominal estimate (5 fF/nH, 20 fF between windings)
.param winding=1

* dc resistance of each winding as a fraction of its 2 GHz loss (0.3 to 1)
.param rdc=1

.subckt tabrix rfp rfn outp outn ibias vdd vss

* package and pads
xbwp rfp sp bondwire q=1000
xbwn rfn sn bondwire q=1000
xpadp sp vdd vss esd_pad
xpadn sn vdd vss esd_pad

* transformers: primary from source to vss, secondary from drain to load
xtp sp pdp dp sdp xfmr lp=19n ls=14n cwind={5f*winding} cmutual={20f*winding} rdc={rdc} q=1000
xtn sn pdn dn sdn xfmr lp=19n ls=14n cwind={5f*winding} cmutual={20f*winding} rdc={rdc} q=1000

* The q = 8 windings' dc resistance, bypassed at RF, so that M1's bias stays where it is.
rdpp pdp vss {6.283185307*2g*19n/8}
rdpn pdn vss {6.283185307*2g*19n/8}
rdsp sdp xp {6.283185307*2g*14n/8}
rdsn sdn xn {6.283185307*2g*14n/8}
cdpp pdp vss 1n
cdpn pdn vss 1n
cdsp sdp xp 1n
cdsn sdn xn 1n

xcore sp sn dp dn xp xn vbg ibias vdd vss core
xbuf xp xn outp outn vbg vdd vss buffer
.ends tabrix
