* Tabrix gain to x against g_m(1+A)R_L from M1's operating point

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

vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac -0.5
rsp srcp ap 50
rsn srcn an 50
cbp ap rfp 100n
cbn an rfn 100n

.control
op
let id1 = @m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8[id]
let gm1 = @m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8[gm]
let gds1 = @m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8[gds]
let rload = (v(vdd) - v(xdut.xp)) / id1
let id_ma = 1000 * id1
let gm_ms = 1000 * gm1
let gds_ms = 1000 * gds1
echo "id_m1_ma = $&id_ma"
echo "gm_m1_ms = $&gm_ms"
echo "gds_m1_ms = $&gds_ms"
echo "rload_ohm = $&rload"
set gm = $&gm1
set rl = $&rload

ac lin 3 1.59g 1.61g
let vin = v(rfp) - v(rfn)
let gainx = db((v(xdut.xp) - v(xdut.xn)) / vin)
let aneg = mag(v(xdut.xcore.ga) / v(xdut.sn))
meas ac gain_x_1g6_db find gainx at=1.6g
meas ac aneg_1g6 find aneg at=1.6g
let estimate = db($gm * (1 + aneg_1g6) * $rl)
echo "gain_x_est_db = $&estimate"
.endc
.end
