* Tabrix startup: bias loop start-up from the supply and reference ramp, M1 current until settled

.include ../netlist/tabrix.spice

* supply and reference current ramp up together in 100 ns, as in func
vdd vdd 0 pwl(0 0 100n {vdd})
ib vdd ibias pwl(0 0 100n 50u)
rib vdd ibias 1meg

xdut rfp rfn outp outn ibias vdd 0 tabrix
cop outp 0 150f
con outn 0 150f

* the source of func with its tone off
rsp ap 0 50
rsn an 0 50
cbp ap rfp 50p
cbn an rfn 50p

* the primary's dc resistance, 29.845 ohm (its 2 GHz loss) times rdc, as a voltage
vrp rp 0 {29.845*rdc}

.control
set wr_singlescale
set wr_vecnames
save v(xdut.sp) v(xdut.sn) v(rp) i(vdd)
tran 1n 2u 0 1n
linearize v(xdut.sp) v(xdut.sn) v(rp) i(vdd)
wrdata startup.txt v(xdut.sp) v(xdut.sn) v(rp) i(vdd)
.endc
.end
