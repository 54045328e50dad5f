* Tabrix top level: differential common-gate LNA, 1.0-2.5 GHz

.include ../models/bondwire.spice
.include ../models/xfmr.spice

.subckt tabrix rfp rfn outp outn ibias vdd vss

* package and pads
xbwp rfp sp bondwire
xbwn rfn sn bondwire
xpadp sp vdd vss esd_pad
xpadn sn vdd vss esd_pad

* transformers: primary from source to vss, secondary from drain to load
xtp sp vss dp xp xfmr lp=19n ls=14n
xtn sn vss dn xn xfmr lp=19n ls=14n

xcore sp sn dp dn xp xn vbg vbuf ibias vdd vss core
xbuf xp xn outp outn vbg vbuf vdd vss buffer
.ends tabrix
