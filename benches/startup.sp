* Tabrix startup: bias loop start-up from the supply and reference ramp, M1 current until settled

.include ../netlist/tabrix.spice

* supply and reference current ramp up together in 100 ns, as in func
vdd vdd 0 pwl(0 0 100n {vdd})
ib vdd ibias pwl(0 0 100n 50u)
rib vdd ibias 1meg

xdut rfp rfn outp outn ibias lg 0 vdd 0 tabrix
* control inputs: high gain (low_gain = 1 sets low gain, at vdd) and powered up
.param low_gain=0
vlg lg 0 {low_gain*vdd}
cop outp 0 150f
con outn 0 150f

* the source of func with its tone off
rsp ap 0 50
rsn an 0 50
cbp ap rfp 50p
cbn an rfn 50p

.control
set wr_singlescale
set wr_vecnames
* M1's dc current is the primary's
save i(l.xdut.xtp.lp) i(l.xdut.xtn.lp) i(vdd)
tran 1n 2u 0 1n
linearize i(l.xdut.xtp.lp) i(l.xdut.xtn.lp) i(vdd)
wrdata startup.txt i(l.xdut.xtp.lp) i(l.xdut.xtn.lp) i(vdd)
.endc
.end
