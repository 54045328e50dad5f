* stand-in top level that gives amp one node too few
.include ip_model.spice

.subckt tabrix rfp rfn outp outn ibias vdd vss
xamp rfp outp vdd amp
xlink rfn outn lumped
.ends tabrix
