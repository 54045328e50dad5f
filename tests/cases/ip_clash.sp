* Testbench with its own buffer, core and parameters around Tabrix: gain at 2 GHz
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param rdc=0.3 winding=3 w0=1 rqp=1k lpm=1n

.subckt buffer in out
r1 in out 1k
r2 out 0 1k
.ends buffer

.subckt core in out
r1 in out 3k
r2 out 0 1k
.ends core

.include tabrix_ip.spice
xlna rfp rfn outp outn ibias 0 0 vdd 0 tabrix
vdd vdd 0 1.8
ib vdd ibias 50u
cop outp 0 150f
con outn 0 150f
vs ap an ac 1
rsp ap rfp 50
rsn an rfn 50

* the testbench's own blocks
vtest top 0 1
xhalf top half buffer
xquarter top quarter core

.control
op
print v(half) v(quarter)
ac lin 1 2g 2g
let gain_db = db((v(outp) - v(outn)) / (v(rfp) - v(rfn)))
print gain_db
.endc
.end
