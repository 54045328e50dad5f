* Tabrix ac: gain and input match, 1.0-2.5 GHz

.include ../netlist/tabrix.spice

* supply and reference current
vdd vdd 0 {vdd}
ib vdd ibias 50u
rib vdd ibias 1meg

xdut rfp rfn outp outn ibias lg 0 vdd 0 tabrix
* control inputs: high gain (low_gain = 1 sets low gain, at vdd) and powered up
.param low_gain=0
vlg lg 0 {low_gain*vdd}

* next stage: mixer switch gates
cop outp 0 150f
con outn 0 150f

* 100 ohm differential source, dc-blocked
vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac -0.5
rsp srcp ap 50
rsn srcn an 50
cbp ap rfp 100n
cbn an rfn 100n

.control
set wr_singlescale
set wr_vecnames
ac lin 61 1g 2.5g
let vin = v(rfp) - v(rfn)
let zin = vin / i(vsp)
let zin = -zin
let gamma = (zin - 100) / (zin + 100)
let s11 = db(gamma)
let gain = db((v(outp) - v(outn)) / vin)
let gainx = db((v(xdut.xp) - v(xdut.xn)) / vin)
meas ac gain_min_db min gain
meas ac gain_max_db max gain
meas ac s11_max_db max s11
meas ac gain_2g_db find gain at=2g
meas ac gain_x_min_db min gainx
meas ac gain_x_1g6_db find gainx at=1.6g
let rzin = real(zin)
meas ac rin_1g6_ohm find rzin at=1.6g
wrdata ac.txt gain s11 gainx

* in low gain, the step below the high-gain gain at 2 GHz
if @vlg[dc] > 0
  set lowplot = $curplot
  alter vlg dc = 0
  ac lin 1 2g 2g
  let gainh = db((v(outp) - v(outn)) / (v(rfp) - v(rfn)))
  let gain_step_db = gainh - {$lowplot}.gain_2g_db
  print gain_step_db
end
.endc
.end
