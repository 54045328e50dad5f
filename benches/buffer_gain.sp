* Tabrix buffer gain: xp, xn to outp, outn, from 265 ohm per side into 150 fF per side

vdd vdd 0 {vdd}

* The core's MP2 feeds vbg from vdd: 46.9 uA in the amplifier's operating point at tt
* (signoff sim signoff/tabrix.toml op --corner tt --schematic, drain current of xcore.xmp2).
ivbg vdd vbg 46.9u

xdut xp xn outp outn vbg vdd 0 buffer

* the core's output: 265 ohm per side at the x nodes' dc level (1.03 V at tt)
vsp srcp 0 dc 1.03 ac 0.5
vsn srcn 0 dc 1.03 ac -0.5
rsp srcp xp 265
rsn srcn xn 265

* next stage: mixer switch gates
cop outp 0 150f
con outn 0 150f

.control
set wr_singlescale
set wr_vecnames
op
let vout_dc = v(outp)
echo "outp_dc_v = $&vout_dc"
ac lin 61 1g 2.5g
let gain = db((v(outp) - v(outn)) / (v(xp) - v(xn)))
meas ac gain_min_db min gain
meas ac gain_max_db max gain
meas ac gain_2g_db find gain at=2g
wrdata buffer_gain.txt gain
.endc
.end
