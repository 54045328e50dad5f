* Stand-in for the amplifier in the cmdm bench: known, unequal gains from each input

.param vdd=1.8
.param gain_p=0.5 gain_n=0.45

.subckt tabrix rfp rfn outp outn ibias low_gain power_down vdd vss
rinp rfp vss 100
rinn rfn vss 100
eoutp outp vss rfp vss {gain_p}
eoutn outn vss rfn vss {gain_n}
rbias ibias vss 20k
.ends tabrix
