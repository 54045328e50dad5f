* Stand-in for the amplifier in the ac bench with a low-gain input: as ac_standin.cir, with both
* x nodes scaled by 1 - 0.6 V(low_gain) / 1.8 V, so that low_gain at 1.8 V takes 7.96 dB off the gain.

.param vdd=1.8

.subckt tabrix rfp rfn outp outn ibias low_gain power_down vdd vss

* input
rinp rfp vss 60
rinn rfn vss 60
cinp rfp vss 1p
cinn rfn vss 1p

* x nodes: unequal sides that give 4 across in high gain when the inputs are opposite
bxp xp vss v = 5 * v(rfp) * (1 - 0.6 * v(low_gain) / 1.8)
bxn xn vss v = 3 * v(rfn) * (1 - 0.6 * v(low_gain) / 1.8)

* output
routp xp outp 1k
routn xn outn 1k

rbias ibias vss 20k
.ends tabrix
