* Tabrix ripple: output spur for 10 mV of supply ripple at 1 and 10 MHz

.include ../netlist/tabrix.spice

vdd vdd 0 dc {vdd} ac 10m
ib vdd ibias 50u
rib vdd ibias 1meg

xdut rfp rfn outp outn ibias lg 0 vdd 0 tabrix
* control inputs: high gain (low_gain = 1 sets low gain, at vdd) and powered up
.param low_gain=0
vlg lg 0 {low_gain*vdd}
cop outp 0 150f
con outn 0 150f

* quiet 100 ohm source, dc-blocked
rsp rfp ap 50
rsn rfn an 50
cbp ap 0 100n
cbn an 0 100n

.control
ac dec 1 1meg 10meg
let dm = mag(v(outp) - v(outn)) * 1e6
let cm = mag(v(outp) + v(outn)) / 2 * 1e6
meas ac spur_dm_1mhz_uv find dm at=1meg
meas ac spur_dm_10mhz_uv find dm at=10meg
meas ac spur_cm_1mhz_uv find cm at=1meg
meas ac spur_cm_10mhz_uv find cm at=10meg
.endc
.end
