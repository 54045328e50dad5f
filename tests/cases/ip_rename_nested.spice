* stand-in top level with a subckt inside another
.subckt tabrix rfp rfn outp outn ibias vdd vss
.subckt inner a b
r1 a b 50
.ends inner
xin rfp outp inner
.ends tabrix
