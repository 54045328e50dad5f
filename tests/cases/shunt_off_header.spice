* Stand-in header: the supply, and a MIM of 1 fF per square um in place of the kit's
.param vdd=1.8
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c1 c0 c1 {w*l*1e-15}
.ends
