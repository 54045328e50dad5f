* Stand-in top level for the loop bench: the bench's ports, tied off, around the stand-in core

.param rdc=1

.subckt tabrix rfp rfn outp outn ibias low_gain power_down vdd vss
xcore spare vss core
rrfp rfp vss 1k
rrfn rfn vss 1k
routp outp vss 1k
routn outn vss 1k
ribias ibias vss 1k
rspare spare vss 1k
.ends tabrix
