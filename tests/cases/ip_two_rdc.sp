* Two Tabrix instances at 0.3x and 1.0x of the coils' dc resistance
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include tabrix_ip.spice
xlow rfpl rfnl outpl outnl ibiasl 0 0 vdd 0 tabrix rdc=0.3
xone rfp1 rfn1 outp1 outn1 ibias1 0 0 vdd 0 tabrix
vdd vdd 0 1.8
ibl vdd ibiasl 50u
ib1 vdd ibias1 50u

.control
op
print v(rfpl) v(rfp1)
.endc
.end
