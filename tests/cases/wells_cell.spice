* Test stand-in for an extracted cell
.subckt cell a b vdd
R1 a b 1k
R2 b vdd 1k
.ends
