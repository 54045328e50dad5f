* Stand-in cells for the headroom bench, written as extraction leaves them: the input pair split
* into renumbered fingers, a pmos, and X cards of kit passives. Every MOS sits between ideal nodes.

.subckt core sp sn dp dn xp xn vbg ibias low_gain power_down vdd vss
X0 vdd vdd vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.18
X1 vdd vdd vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.18
Xload_a vss vss vdd vdd sky130_fd_pr__pfet_01v8
+ w=5 l=0.5 ad='int((nf+1)/2) * W/nf * 0.29'
X2 vdd xp sky130_fd_pr__res_generic_po w=8 l=44
X3 vdd xn sky130_fd_pr__res_generic_po w=8 l=44
X4 vbg vss sky130_fd_pr__res_generic_po w=1 l=200
X5 ibias vss sky130_fd_pr__res_generic_po w=1 l=400
C0 xp vss 3f
.ends core

.subckt buffer xp xn outp outn vbg vdd vss
XMFA vdd vdd vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4
XRKA outp vss sky130_fd_pr__res_generic_po W=4 L=33
XRKB outn vss sky130_fd_pr__res_generic_po W=4 L=33
.ends buffer

.subckt esd_pad pad vdd vss
XDN vss pad sky130_fd_pr__diode_pw2nd_05v5 area=70 perim=34
.ends esd_pad
