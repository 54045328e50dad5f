* Stand-in core for the shunt_off bench cut short: no .ends
.subckt core sp sn dp dn xp xn vbg ibias low_gain power_down vdd vss
X0 xp shp sky130_fd_pr__cap_mim_m3_1 w=40 l=25
