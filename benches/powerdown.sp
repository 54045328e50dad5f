* Tabrix powerdown: supply current in power-down and the wake-up when power_down falls

.include ../netlist/tabrix.spice

* The reference and its 1 MOhm hang from a supply of their own, so that i(vdd) holds the
* amplifier's current alone. In power-down the ibias node sinks the reference's 50 uA.
vdd vdd 0 {vdd}
vref ref 0 {vdd}
ib ref ibias 50u
rib ref ibias 1meg

* power_down rises at 100 ns and falls at 10.2 us, 1 ns edges
vpd pd 0 pwl(0 0 99.5n 0 100.5n {vdd} 10.1995u {vdd} 10.2005u 0)

xdut rfp rfn outp outn ibias lg pd vdd 0 tabrix
* control inputs: high gain (low_gain = 1 sets low gain, at vdd)
.param low_gain=0
vlg lg 0 {low_gain*vdd}
cop outp 0 150f
con outn 0 150f

* the source of startup, ac-coupled through blocks that follow the bias in nanoseconds
rsp ap 0 50
rsn an 0 50
cbp ap rfp 50p
cbn an rfn 50p

.control
set wr_singlescale
set wr_vecnames
save i(l.xdut.xtp.lp) i(l.xdut.xtn.lp) i(vdd) v(pd)
* 10 ns steps put the wake-up times within 0.5 ns of a run at 0.5 ns steps (tt)
tran 10n 14.2u 0 10n
wrdata powerdown.txt i(l.xdut.xtp.lp) i(l.xdut.xtn.lp) i(vdd) v(pd)
.endc
.end
