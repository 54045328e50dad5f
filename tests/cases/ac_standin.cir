* Stand-in for the amplifier in the ac bench: known input impedance and gain.
* Each input is 60 ohm in parallel with 1 pF to vss. The x nodes carry 4 times the input, and
* each output follows through 1 kohm into the bench's 150 fF, a pole at 1.06 GHz.

.param vdd=1.8

.subckt tabrix rfp rfn outp outn ibias low_gain power_down vdd vss

* input
rinp rfp vss 60
rinn rfn vss 60
cinp rfp vss 1p
cinn rfn vss 1p

* x nodes: unequal sides that give 4 across when the inputs are opposite
exp xp vss rfp vss 5
exn xn vss rfn vss 3

* output
routp xp outp 1k
routn xn outn 1k

rbias ibias vss 20k
.ends tabrix
