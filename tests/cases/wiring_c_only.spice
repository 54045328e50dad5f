* core, extracted by Magic
.subckt core sp sn dp dn vss
X0 dp ga sp vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.25 ps=2 w=1.75 l=0.18
X1 sp ga dp vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.25 ps=2 w=1.75 l=0.18
X2 dp ga sp vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.25 ps=2 w=1.75 l=0.18
X3 dp ga
+ sp vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.25 ps=2 w=1.75 l=0.18
X4 dn gb sn vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.25 ps=2 w=1.75 l=0.18
X5 dn gb sn vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.25 ps=2 w=1.75 l=0.18
X6 sn gb dn vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.25 ps=2 w=1.75 l=0.18
X7 dn gb sn vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.25 ps=2 w=1.75 l=0.18
X8 dp vss sp vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.25 ps=2 w=1.75 l=0.18
X9 ga vb sky130_fd_pr__res_generic_po w=1 l=40
Cw0 dp ga 4e-15
Cw1 dn gb 6e-15
.ends core
