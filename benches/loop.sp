* Tabrix loop: bias loop gain by a Tian probe at the gate of MJ (written into the core by loop.py)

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

* dc-blocked 100 ohm source
rsp rfp ap 50
rsn rfn an 50
cbp ap 0 100n
cbn an 0 100n

.control
set wr_singlescale
set wr_vecnames

* voltage injection
ac dec 40 10 20g
let va = v(xdut.xcore.eo)
let vb = v(xdut.xcore.eo_probe)
set voltage_run = $curplot

* current injection
alter @v.xdut.xcore.vtian[acmag] = 0
alter @i.xdut.xcore.itian[acmag] = 1
ac dec 40 10 20g
let va = {$voltage_run}.va
let vb = {$voltage_run}.vb
let iv = i(v.xdut.xcore.vtian)
wrdata loop_probe.txt va vb iv
.endc
.end
