* Tabrix ip3: two tones at 2.40 and 2.44 GHz, -30 dBm each from the 100 ohm source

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

* -30 dBm available a tone: 28.28 mV peak differential EMF, split over the two sides
vt1p srcp mid1p dc 0 sin(0 14.142m 2.40g)
vt2p mid1p 0 dc 0 sin(0 14.142m 2.44g)
vt1n srcn mid1n dc 0 sin(0 -14.142m 2.40g)
vt2n mid1n 0 dc 0 sin(0 -14.142m 2.44g)
rsp srcp ap 50
rsn srcn an 50
cbp ap rfp 100n
cbn an rfn 100n

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 2p 100n 0 2p
linearize v(outp) v(outn)
wrdata ip3.txt v(outp) v(outn)
.endc
.end
