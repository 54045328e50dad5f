* core and buffer, extracted, for the noise split tests of a drawn buffer
.subckt core sp sn dp dn xp xn vbg ibias low_gain power_down vdd vss
X0 sp__label1xt0 ga__label2xt0 dp__label3xt0 vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.18
.ends
.subckt buffer xp xn outp outn vbg vdd vss
X0 vdd__label1xt0 a_10_20# outp__label2xt0 outp sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X4 outp__label2xt1 a_10_20# vdd__label1xt1 outp sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X1 vss outn__label3xt1 sky130_fd_pr__res_generic_po w=4 l=33
X2 vbgf n7 sky130_fd_pr__res_generic_po w=1 l=40
X5 n7 a_10_20# sky130_fd_pr__res_generic_po w=1 l=40
X6 vbgf vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
X7 vbgf vbg sky130_fd_pr__res_generic_po w=1 l=40
X3 vbg vbg fr fr sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Rw0 outp outp__label2xt0 0.4
.ends
