* Test stand-in for an RC extraction: R2 and R4 lie beside paths over a hundred times stronger,
* R6 beside one 80 times stronger
.subckt cell a b vdd
R1 a n1 1
R2 a n1 1000
R3 n1 n2 50
R4 a n2 10000
R5 n2 b 5
R6 n2 b 400
R7 b vdd 1000
C1 n1 vdd 1f
.ends
