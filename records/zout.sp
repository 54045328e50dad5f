* Tabrix zout: differential output impedance of the buffer and S22 against 100 ohm, 1.0-2.5 GHz

.include ../netlist/tabrix.spice

vdd vdd 0 {vdd}
ib vdd ibias 50u
rib vdd ibias 1meg

* no load: the 150 fF of the next stage is not part of the output impedance
xdut rfp rfn outp outn ibias lg 0 vdd 0 tabrix
* control inputs: high gain (low_gain = 1 sets low gain, at vdd) and powered up
.param low_gain=0
vlg lg 0 {low_gain*vdd}

* input terminated in the 100 ohm source, EMF off
vsp srcp 0 dc 0 ac 0
vsn srcn 0 dc 0 ac 0
rsp srcp ap 50
rsn srcn an 50
cbp ap rfp 100n
cbn an rfn 100n

* 1 A differential into the outputs
iout outn outp dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
ac lin 61 1g 2.5g
let zout = v(outp) - v(outn)
let rout = real(zout)
let xout = imag(zout)
let s22 = db((zout - 100) / (zout + 100))
meas ac s22_max_db max s22
meas ac s22_min_db min s22
meas ac rout_1g_ohm find rout at=1g
meas ac xout_1g_ohm find xout at=1g
meas ac rout_2g_ohm find rout at=2g
meas ac xout_2g_ohm find xout at=2g
meas ac rout_2g5_ohm find rout at=2.5g
meas ac xout_2g5_ohm find xout at=2.5g
wrdata zout.txt rout xout s22
.endc
.end
