* Tabrix shunt_off: high gain, the low-gain shunt's load on xp and xn and the gain at 2.5 GHz

.include header.spice
.include cells.spice
.include tabrix.spice

vdd vdd 0 {vdd}
ib vdd ibias 50u
rib vdd ibias 1meg

* low_gain and power_down at vss: the shunt is off
xdut rfp rfn outp outn ibias 0 0 vdd 0 tabrix
cop outp 0 150f
con outn 0 150f

vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac -0.5
rsp srcp ap 50
rsn srcn an 50
cbp ap rfp 100n
cbn an rfn 100n

.control
set wr_singlescale
set wr_vecnames
ac lin 4 1g 2.5g
let gain = db((v(outp) - v(outn)) / (v(rfp) - v(rfn)))
let yp = i(v.xdut.xcore.vshuntp) / v(xdut.xp)
let yn = i(v.xdut.xcore.vshuntn) / v(xdut.xn)
wrdata shunt_off.txt gain yp yn
.endc
.end
