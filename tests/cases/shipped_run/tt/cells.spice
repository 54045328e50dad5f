* The cells of a bench, written for tests/test_ip_shipped.py
* core, extracted by the project
.subckt core sp sn dp vss
X0 sp__label1xt2 ga dp vss sky130_fd_pr__nfet_01v8 ad=0.25375 pd=2.04 as=0.25375 ps=2.04 w=1.75 l=0.18
X1 sn ga dp vss sky130_fd_pr__nfet_01v8 ad=0.25375 pd=2.04 as=0.25375 ps=2.04 w=1.75 l=0.18
R0 sp__label1xt2 sp 0.5
C0 ga vss 1.25f
.ends core

* buffer
.subckt buffer xp outp vdd vss
XMFA vdd xp outp outp sky130_fd_pr__nfet_01v8_lvt l=0.15 w=120 nf=30 mult=1 m=1
XCBA xp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1
.ends buffer
