* stand-in top level that defines a subckt under a name of the kit
.subckt sky130_fd_pr__res_generic_po a b
r1 a b 1k
.ends sky130_fd_pr__res_generic_po

.subckt tabrix rfp rfn outp outn ibias vdd vss
xr rfp outp sky130_fd_pr__res_generic_po
.ends tabrix
