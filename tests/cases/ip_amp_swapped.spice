* amp, extracted with its ports in another order
.subckt amp out in vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
.ends amp
