* amp, extracted
.subckt amp in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
X1 vdd out sky130_fd_pr__res_generic_po w=1 l=10
C0 out vss 1e-15
.ends amp
