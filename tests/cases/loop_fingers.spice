* Core in the form of an extracted netlist: MK in three fingers, one with drain and source swapped,
* one written over a continuation line
.subckt core sp sn dp dn xp xn vbg ibias low_gain power_down vdd vss
X0 rs eo vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X1 vss eo rs vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X2 rs eo vss vss
+ sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X3 eo sense et et sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X4 eo ed vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X5 rs rs et et sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X6 eo vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C0 eo vss 1.2f
C1 rs eo 0.3f
.ends
