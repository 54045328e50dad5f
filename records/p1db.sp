* Tabrix p1db: one 2.0 GHz tone from the 100 ohm source, swept in power, a run for each level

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

* peak differential EMF, set for each level below
.param emf=28.28m
vsp srcp 0 dc 0 sin(0 {emf/2} 2g)
vsn srcn 0 dc 0 sin(0 {-emf/2} 2g)
rsp srcp ap 50
rsn srcn an 50
cbp ap rfp 100n
cbn an rfn 100n

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(srcp) v(srcn)

* Each level gets its own run from the operating point (alterparam, reset), because a second
* tran in one control block can start from a wrong one. Available power is emf^2/(8*100 ohm).
* Past -5 dBm the input stage is deep in compression in either mode, and some levels stop with a
* timestep too small at a bondwire.
set index = 0
foreach pin -30 -20 -15 -12 -10 -9 -8 -7 -6 -5
  let emf_v = sqrt(800 * 1e-3 * 10^($pin / 10))
  alterparam emf = $&emf_v
  reset
  tran 2p 40n 30n 2p
  linearize v(outp) v(outn) v(srcp) v(srcn)
  let next = $index + 1
  set index = $&next
  set file = p1db{$index}.txt
  wrdata $file v(outp) v(outn) v(srcp) v(srcn)
end
.endc
.end
