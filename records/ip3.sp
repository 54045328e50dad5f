* Tabrix ip3 record: the IIP3 bench's two tones at 2.40 and 2.44 GHz, at a level set by pin_dbm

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

* available power a tone, in dBm; the peak differential EMF is sqrt(8 * 100 ohm * P)
.param pin_dbm=-30
.param half={sqrt(8 * 100 * 1e-3 * pow(10, pin_dbm / 10)) / 2}
.csparam pin = {pin_dbm}
vt1p srcp mid1p dc 0 sin(0 {half} 2.40g)
vt2p mid1p 0 dc 0 sin(0 {half} 2.44g)
vt1n srcn mid1n dc 0 sin(0 {-half} 2.40g)
vt2n mid1n 0 dc 0 sin(0 {-half} 2.44g)
rsp srcp ap 50
rsn srcn an 50
cbp ap rfp 100n
cbn an rfn 100n

.control
set wr_singlescale
set wr_vecnames
echo "$&pin" > pin_dbm.txt
save v(outp) v(outn)
tran 2p 100n 0 2p
linearize v(outp) v(outn)
wrdata ip3.txt v(outp) v(outn)
.endc
.end
