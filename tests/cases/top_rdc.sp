* Coils' dc resistance set by a global .param after the top netlist, as the benches set it
.include ../netlist/tabrix.spice
.include top_rdc_leaves.spice
.param rdc=0.3

xdut rfp rfn outp outn ibias 0 0 vdd 0 tabrix
vdd vdd 0 1.8
ip 0 rfp dc 1m
in 0 rfn dc 1m

.control
op
print v(rfp) v(rfn)
.endc
.end
