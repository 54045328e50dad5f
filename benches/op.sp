* Tabrix op: M1 current per side at the primary's dc resistance 1.0x and 0.3x, supply current

.include ../netlist/tabrix.spice

vdd vdd 0 {vdd}
ib vdd ibias 50u
rib vdd ibias 1meg

xdut rfp rfn outp outn ibias lg 0 vdd 0 tabrix
* control inputs: high gain (low_gain = 1 sets low gain, at vdd) and powered up
.param low_gain=0
vlg lg 0 {low_gain*vdd}
cop outp 0 150f
con outn 0 150f

* the dc-blocked 100 ohm source
rsp rfp ap 50
rsn rfn an 50
cbp ap 0 100n
cbn an 0 100n

.control
* M1's drain current leaves through the primary alone
alterparam rdc = 1
reset
op
let i1 = 1000 * i(l.xdut.xtp.lp)
let i2 = 1000 * i(l.xdut.xtn.lp)
let isup = -1000 * i(vdd)
let pw = isup * v(vdd)
echo "i_m1_ma = $&i1"
echo "i_m1b_ma = $&i2"
echo "supply_ma = $&isup"
echo "power_mw = $&pw"
set keep = $&i1
alterparam rdc = 0.3
reset
op
let j1 = 1000 * i(l.xdut.xtp.lp)
let change = 100 * (j1 / $keep - 1)
echo "i_m1_ma_rdc_0p3 = $&j1"
echo "i_m1_rdc_change_pct = $&change"
.endc
.end
