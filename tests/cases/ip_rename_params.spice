* stand-in top level: two global values on one line, a model that declares its own gain
.param gain=1 span=2.5meg

.subckt scaled a b gain=2
r1 a b {50*gain} ; its own gain, not the global one
.ends scaled

.subckt tabrix rfp rfn outp outn ibias vdd vss
xin rfp outp
+ scaled gain={gain}
rspan rfn outn {span}
.ends tabrix
