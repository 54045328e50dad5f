* Tabrix cmdm: common-mode input to differential output at 2.4 GHz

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

* both inputs in phase through 50 ohm each
vsp srcp 0 dc 0 ac 1
vsn srcn 0 dc 0 ac 1
rsp srcp ap 50
rsn srcn an 50
cbp ap rfp 100n
cbn an rfn 100n

.control
ac lin 3 2.39g 2.41g
let vcm = (v(rfp) + v(rfn)) / 2
let conversion = db((v(outp) - v(outn)) / vcm)
meas ac cm_to_dm_db find conversion at=2.4g
let common = db((v(outp) + v(outn)) / 2 / vcm)
meas ac cm_to_cm_db find common at=2.4g
.endc
.end
