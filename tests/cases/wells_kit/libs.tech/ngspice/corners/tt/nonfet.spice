* Test stand-in for the kit's tt multipliers
.param
+ sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = 2.0
+ sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = 1.0
