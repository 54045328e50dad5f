* stand-in top level with a global value that is an expression
.param scale=2
.param gain={2*scale}

.subckt tabrix rfp rfn outp outn ibias vdd vss
r1 rfp outp {50*gain}
.ends tabrix
