* nf.py known answer: noiseless 50 ohm source into a 50 ohm load at .temp, F = 1 + T/290
.temp 27
vsrc in 0 dc 0 ac 1
rsource in out 50 noisy=0
rload out 0 50
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
noise v(out) vsrc lin 16 1e9 2.5e9
ac lin 16 1e9 2.5e9
let ndut = noise1.onoise_spectrum^2
let hp2 = mag(v(out))^2
let hn2 = 0*hp2
wrdata nf_resistor.txt ndut hp2 hn2
.endc
.end
