* stand-in top level whose global value is also a parameter of tabrix
.param gain=1

.subckt tabrix rfp rfn outp outn ibias vdd vss gain=2
r1 rfp outp {50*gain}
.ends tabrix
