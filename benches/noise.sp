* Tabrix noise: noise figure over 1.0-2.5 GHz against 290 K source resistors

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

* Source resistors are noiseless here: their noise is added at 290 K in the post script,
* because ngspice would make it at the circuit temperature.
vsp srcp 0 dc 0 ac 1
vsn srcn 0 dc 0 ac 0
rsp srcp ap 50 noisy=0
rsn srcn an 50 noisy=0
cbp ap rfp 100n
cbn an rfn 100n

.control
set wr_singlescale
set wr_vecnames

* transfer from each source resistor's EMF to the differential output
ac lin 31 1g 2.5g
let hp2 = mag(v(outp) - v(outn))^2
set positive = $curplot
alter vsp ac = 0
alter vsn ac = 1
ac lin 31 1g 2.5g
let hn2 = mag(v(outp) - v(outn))^2
set negative = $curplot

* output noise of the amplifier alone; the spectra sit in the plot before the integrated one
alter vsp ac = 1
alter vsn ac = 0
noise v(outp,outn) vsp lin 31 1g 2.5g
setplot previous
let ndut = onoise_spectrum^2
let hp2 = {$positive}.hp2
let hn2 = {$negative}.hn2
wrdata noise.txt ndut hp2 hn2
.endc
.end
