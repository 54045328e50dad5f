* Tabrix stab: mu of the differential and common-mode two-ports, 10 MHz-20 GHz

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

* port 1: 50 ohm per side, dc-blocked
vsp srcp 0 dc 0 ac 0
vsn srcn 0 dc 0 ac 0
rsp srcp ap 50
rsn srcn an 50
cbp ap rfp 100n
cbn an rfn 100n

* port 2: 50 ohm per side, dc-blocked
vop srcop 0 dc 0 ac 0
von srcon 0 dc 0 ac 0
rop srcop bp 50
ron srcon bn 50
cbop bp outp 100n
cbon bn outn 100n

.control
set wr_singlescale
set wr_vecnames

* Each port is driven by an EMF of 2 V behind its reference (100 ohm DM, 25 ohm CM),
* so the incident wave is 1 and S = 2V/E - 1 at the driven port, 2V/E elsewhere.

* differential, port 1 driven
alter vsp ac = 1
alter vsn ac = -1
ac dec 40 10meg 20g
let v1 = v(rfp) - v(rfn)
let v2 = v(outp) - v(outn)
set dmfwd = $curplot

* differential, port 2 driven
alter vsp ac = 0
alter vsn ac = 0
alter vop ac = 1
alter von ac = -1
ac dec 40 10meg 20g
let v1 = v(rfp) - v(rfn)
let v2 = v(outp) - v(outn)
set dmrev = $curplot

* common mode, port 1 driven
alter vop ac = 0
alter von ac = 0
alter vsp ac = 2
alter vsn ac = 2
ac dec 40 10meg 20g
let v1 = (v(rfp) + v(rfn)) / 2
let v2 = (v(outp) + v(outn)) / 2
set cmfwd = $curplot

* common mode, port 2 driven
alter vsp ac = 0
alter vsn ac = 0
alter vop ac = 2
alter von ac = 2
ac dec 40 10meg 20g
let v1 = (v(rfp) + v(rfn)) / 2
let v2 = (v(outp) + v(outn)) / 2

let s11 = {$cmfwd}.v1 - 1
let s21 = {$cmfwd}.v2
let s12 = v1
let s22 = v2 - 1
wrdata stab_cm.txt s11 s21 s12 s22

let s11 = {$dmfwd}.v1 - 1
let s21 = {$dmfwd}.v2
let s12 = {$dmrev}.v1
let s22 = {$dmrev}.v2 - 1
wrdata stab_dm.txt s11 s21 s12 s22
.endc
.end
