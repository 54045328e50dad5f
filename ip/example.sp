* Tabrix example: gain from the input port to the outputs at 2 GHz
.lib "tabrix_corners.lib" tt
.include tabrix_ip.spice
* high gain (low_gain at vss) and powered up (power_down at vss)
xlna rfp rfn outp outn ibias 0 0 vdd 0 tabrix winding=1 rdc=1
vdd vdd 0 {vdd}
ib vdd ibias 50u
cop outp 0 150f
con outn 0 150f
vs ap an ac 1
rsp ap rfp 50
rsn an rfn 50
.control
ac lin 1 2g 2g
let gain_db = db((v(outp) - v(outn)) / (v(rfp) - v(rfn)))
print gain_db
.endc
.end
