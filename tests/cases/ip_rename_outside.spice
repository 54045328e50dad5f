* stand-in top level with an element outside every subckt
rload outp 0 1k

.subckt tabrix rfp rfn outp outn ibias vdd vss
r1 rfp outp 50
.ends tabrix
