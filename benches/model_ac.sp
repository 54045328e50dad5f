* Tabrix model check: gain at 2 GHz, input match and noise over 1.0-2.5 GHz, model or transistors

.include header.spice
.include cells.spice
.include tabrix.spice

vdd vdd 0 {vdd}
ib vdd ibias 50u
rib vdd ibias 1meg

xdut rfp rfn outp outn ibias lg 0 vdd 0 tabrix
* control inputs: high gain (low_gain = 1 sets low gain, at vdd) and powered up
.param low_gain=0
vlg lg 0 {low_gain*vdd}
cop outp 0 150f
con outn 0 150f

* 100 ohm differential source, dc-blocked; its resistors are noiseless, as in the noise bench
vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac -0.5
rsp srcp ap 50 noisy=0
rsn srcn an 50 noisy=0
cbp ap rfp 100n
cbn an rfn 100n

.control
pre_osdi tabrix.osdi
set wr_singlescale
set wr_vecnames

ac lin 31 1g 2.5g
let vin = v(rfp) - v(rfn)
let zin = -vin / i(vsp)
let s11 = db((zin - 100) / (zin + 100))
let gain = db((v(outp) - v(outn)) / vin)
meas ac gain_2g_db find gain at=2g
meas ac gain_min_db min gain
meas ac s11_max_db max s11
wrdata check_ac.txt gain s11

* transfer from each source resistor's EMF, then the output noise, for measure/nf.py
alter vsp ac = 1
alter vsn ac = 0
ac lin 31 1g 2.5g
let hp2 = mag(v(outp) - v(outn))^2
set positive = $curplot
alter vsp ac = 0
alter vsn ac = 1
ac lin 31 1g 2.5g
let hn2 = mag(v(outp) - v(outn))^2
set negative = $curplot
alter vsp ac = 1
alter vsn ac = 0
noise v(outp,outn) vsp lin 31 1g 2.5g
setplot previous
let ndut = onoise_spectrum^2
let hp2 = {$positive}.hp2
let hn2 = {$negative}.hn2
wrdata check_noise.txt ndut hp2 hn2
.endc
.end
