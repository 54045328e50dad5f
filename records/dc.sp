* Tabrix dc: levels of the ports and the inner nets, supply and M1 current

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
op

* ports
let rfp_v = v(rfp)
let rfn_v = v(rfn)
let outp_v = v(outp)
let outn_v = v(outn)
let ibias_v = v(ibias)
echo "rfp_v = $&rfp_v"
echo "rfn_v = $&rfn_v"
echo "outp_v = $&outp_v"
echo "outn_v = $&outn_v"
echo "ibias_v = $&ibias_v"

* inner nets
let sp_v = v(xdut.sp)
let sn_v = v(xdut.sn)
let dp_v = v(xdut.dp)
let dn_v = v(xdut.dn)
let xp_v = v(xdut.xp)
let xn_v = v(xdut.xn)
let vb_v = v(xdut.xcore.vb)
let vbg_v = v(xdut.vbg)
echo "sp_v = $&sp_v"
echo "sn_v = $&sn_v"
echo "dp_v = $&dp_v"
echo "dn_v = $&dn_v"
echo "xp_v = $&xp_v"
echo "xn_v = $&xn_v"
echo "vb_v = $&vb_v"
echo "vbg_v = $&vbg_v"

* currents
let m1_ma = 1000 * i(l.xdut.xtp.lp)
let supply_ma = -1000 * i(vdd)
let power_mw = supply_ma * v(vdd)
echo "m1_ma = $&m1_ma"
echo "supply_ma = $&supply_ma"
echo "power_mw = $&power_mw"
.endc
.end
