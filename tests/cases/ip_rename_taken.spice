* stand-in top level that defines lumped and tabrix_lumped
.include ip_model.spice

.subckt tabrix_lumped a b
r1 a b 100
.ends tabrix_lumped

.subckt tabrix rfp rfn outp outn ibias vdd vss
xa rfp outp lumped
xb rfn outn tabrix_lumped
.ends tabrix
