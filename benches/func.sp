* Tabrix func: whole amplifier from a supply ramp, DM and CM kicks, then a 2.0 GHz tone at -40 dBm in high gain and in low gain

.include ../netlist/tabrix.spice

* supply and reference current ramp up together in 100 ns
vdd vdd 0 pwl(0 0 100n {vdd})
ib vdd ibias pwl(0 0 100n 50u)
rib vdd ibias 1meg

xdut rfp rfn outp outn ibias lg 0 vdd 0 tabrix
* control inputs: high gain up to 1050 ns, then low gain (low_gain at vdd); powered up
vlg lg 0 pwl(0 0 1050n 0 1051n {vdd})
cop outp 0 150f
con outn 0 150f

* -40 dBm available from 100 ohm: 8.944 mV peak differential EMF, from 920 ns
vsp srcp 0 dc 0 sin(0 4.472m 2g 920n)
vsn srcn 0 dc 0 sin(0 -4.472m 2g 920n)
* The dc blocks are small enough to charge with the ramp (4 ns through 80 ohm),
* so the source nodes sit at their own dc level when the power is read.
rsp srcp ap 50
rsn srcn an 50
cbp ap rfp 50p
cbn an rfn 50p

* kicks of 100 fC: differential at 850 ns, common mode at 880 ns
ikdp 0 rfp pulse(0 1m 850n 20p 20p 80p 1u)
ikdn rfn 0 pulse(0 1m 850n 20p 20p 80p 1u)
ikcp 0 rfp pulse(0 1m 880n 20p 20p 80p 1u)
ikcn 0 rfn pulse(0 1m 880n 20p 20p 80p 1u)

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(rfp) v(rfn) i(vdd)
* The bias loop settles by 740 ns at the slowest corner (startup bench), so power is read from
* 800 ns and nothing before 790 ns is kept. The high-gain tone is read up to 1050 ns, the
* low-gain tone over the last 100 ns, 20 ns after low_gain rises.
tran 5p 1170n 790n 5p
linearize v(outp) v(outn) v(rfp) v(rfn) i(vdd)
wrdata func.txt v(outp) v(outn) v(rfp) v(rfn) i(vdd)
.endc
.end
