* Tabrix top level: differential common-gate LNA, 1.0-2.5 GHz

.include ../models/bondwire.spice
.include ../models/xfmr.spice

* winding capacitance scale, 1 for the nominal estimate (5 fF/nH, 20 fF between windings)
.param winding=1

* dc resistance of each winding as a fraction of its 2 GHz loss (0.3 to 1)
.param rdc=1

.subckt tabrix rfp rfn outp outn ibias low_gain power_down vdd vss

* package and pads
xbwp rfp sp bondwire
xbwn rfn sn bondwire
xpadp sp vdd vss esd_pad
xpadn sn vdd vss esd_pad

* transformers: primary from source to vss, secondary from drain to load
xtp sp vss dp xp xfmr lp=19n ls=14n cwind={5f*winding} cmutual={20f*winding} rdc={rdc}
xtn sn vss dn xn xfmr lp=19n ls=14n cwind={5f*winding} cmutual={20f*winding} rdc={rdc}

xcore sp sn dp dn xp xn vbg ibias low_gain power_down vdd vss core
xbuf xp xn outp outn vbg vdd vss buffer
.ends tabrix
