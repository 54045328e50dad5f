* core, extracted, for the noise split tests
.subckt core sp sn dp dn xp xn vbg ibias low_gain power_down vdd vss
X0 sp__label1xt0 ga__label2xt0 dp__label3xt0 vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.18
Rw0 sp sp__label1xt0 1.5
.ends
