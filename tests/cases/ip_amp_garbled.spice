* amp with no subckt card
X0 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
