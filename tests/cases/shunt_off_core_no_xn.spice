* Stand-in core for the shunt_off bench with no MIM on xn
.subckt core sp sn dp dn xp xn vbg ibias low_gain power_down vdd vss
X0 xp shp sky130_fd_pr__cap_mim_m3_1 w=40 l=25
C0 shp xp 10f
C1 shp vss 20f
X2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
R0 low_gain vss 1k
R2 shp vss 1g
R3 shn vss 1g
R1 power_down vss 1k
.ends core
