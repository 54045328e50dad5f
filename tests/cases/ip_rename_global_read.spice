* stand-in top level whose model reads a global value
.param gain=1

.subckt scaled a b
r1 a b {50*gain}
.ends scaled

.subckt tabrix rfp rfn outp outn ibias vdd vss
xin rfp outp scaled
.ends tabrix
