magic
tech sky130A
magscale 1 2
timestamp 0
<< pwell >>
rect 0 0 2000 2000
rect 4000 0 6000 800
rect 4000 800 4800 2000
<< labels >>
rlabel metal1 0 0 100 100 0 a
<< properties >>
string well_nets a 5.0 5.0 b 21.0 8.0
<< end >>
