* Tabrix wide: gain at the port and from the source EMF, S11 and noise, 25 MHz-20 GHz

.include tabrix_variants.spice

vdd vdd 0 {vdd}
ib vdd ibias 50u
rib vdd ibias 1meg

xdut rfp rfn outp outn ibias lg 0 vdd 0 tabrix
* control inputs: high gain (low_gain = 1 sets low gain, at vdd) and powered up
.param low_gain=0
vlg lg 0 {low_gain*vdd}
cop outp 0 150f
con outn 0 150f

* 100 ohm differential source, dc-blocked; its noise is added at 290 K by the post scripts
vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac -0.5
rsp srcp ap 50 noisy=0
rsn srcn an 50 noisy=0
cbp ap rfp 100n
cbn an rfn 100n

.control
set wr_singlescale
set wr_vecnames

* supply power, ibias included
op
let power = -1000 * v(vdd) * i(vdd)
let m1 = 1000 * i(l.xdut.xtp.lp)
echo "power_mw = $&power"
echo "m1_ma = $&m1"
echo "$&power" > power_mw.txt

* Into 150 fF there is no power gain; 2 V(out)/V(EMF) is what S21 would read with the
* output as its reference, so it stands beside the paper's S21.
ac lin 61 1g 2.5g
let vin = v(rfp) - v(rfn)
let vout = v(outp) - v(outn)
let zin = -vin / i(vsp)
let s11 = db((zin - 100) / (zin + 100))
let gain = db(vout / vin)
let insertion = db(2 * vout / (v(srcp) - v(srcn)))
meas ac gain_min_db min gain
meas ac s11_max_db max s11
meas ac insertion_min_db min insertion
meas ac insertion_max_db max insertion
meas ac insertion_2g_db find insertion at=2g

* 25 MHz steps, so that 1.0 and 2.5 GHz are points of the sweep
ac lin 800 25meg 20g
let vin = v(rfp) - v(rfn)
let vout = v(outp) - v(outn)
let zin = -vin / i(vsp)
let s11 = db((zin - 100) / (zin + 100))
let gain = db(vout / vin)
let insertion = db(2 * vout / (v(srcp) - v(srcn)))
wrdata wide.txt gain insertion s11

* noise on the same points, as in benches/noise.sp
alter vsp ac = 1
alter vsn ac = 0
ac lin 800 25meg 20g
let hp2 = mag(v(outp) - v(outn))^2
set positive = $curplot
alter vsp ac = 0
alter vsn ac = 1
ac lin 800 25meg 20g
let hn2 = mag(v(outp) - v(outn))^2
set negative = $curplot
alter vsp ac = 1
alter vsn ac = 0
noise v(outp,outn) vsp lin 800 25meg 20g
setplot previous
let ndut = onoise_spectrum^2
let hp2 = {$positive}.hp2
let hn2 = {$negative}.hn2
wrdata noise.txt ndut hp2 hn2
.endc
.end
