* stand-in top level
.include ip_model.spice

.param gain=1

.subckt tabrix rfp rfn outp outn ibias vdd vss
xamp rfp outp vdd vss amp
xlink rfn outn lumped
.ends tabrix
