* An IP netlist written for tests/test_ip_shipped.py
* core, extracted by Magic
.subckt tabrix_core sp sn dp vss
X0 sp__label1xt2 ga dp vss sky130_fd_pr__nfet_01v8 ad=0.25375 pd=2.04 as=0.25375 ps=2.04 w=1.75 l=0.18
X1 sn ga dp vss sky130_fd_pr__nfet_01v8 ad=0.25375 pd=2.04 as=0.25375 ps=2.04 w=1.75 l=0.18
R0 sp__label1xt2 sp 0.5
C0 ga vss 1.25f
.ends tabrix_core

.subckt tabrix_buffer xp outp vdd vss
*.ipin xp
XMFA vdd xp outp outp sky130_fd_pr__nfet_01v8_lvt l=0.15 w=120 nf=30
+ mult=1 m=1
XCBA xp vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
.ends

.subckt tabrix x1 vss
xcore x1 x1 x1 vss tabrix_core
.ends tabrix
