* Stand-in top level for the shunt_off bench: each input drives its x node through 10 mS into
* 2 kohm, and each output follows its x node

.subckt tabrix rfp rfn outp outn ibias low_gain power_down vdd vss
xcore vss vss vss vss xp xn vss ibias low_gain power_down vdd vss core
gp xp vss rfp vss 10m
gn xn vss rfn vss 10m
rxp xp vss 2k
rxn xn vss 2k
ep outp vss xp vss 1
en outn vss xn vss 1
ribias ibias vss 1k
rrfp rfp vss 1k
rrfn rfn vss 1k
.ends tabrix
