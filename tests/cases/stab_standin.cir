* Stand-in for the amplifier in the stab bench: known, unequal two-ports in each mode.
* Resistors and transconductances, symmetric in p and n and cross-coupled, so the differential and
* the common-mode two-ports differ. Normalized to the bench's references, without its 150 fF loads:
*   DM, 100 ohm: y11 = 2, y12 = 0.4, y21 = -6, y22 = 3
*   CM,  25 ohm: y11 = 1, y12 = 0.2, y21 = -4, y22 = 2

.param vdd=1.8

.subckt tabrix rfp rfn outp outn ibias low_gain power_down vdd vss

* input: 50 ohm per side, 100 ohm across
rap rfp vss 50
ran rfn vss 50
rb rfp rfn 100

* output: 25 ohm per side, 100 ohm across
rcp outp vss 25
rcn outn vss 25
rd outp outn 100

* A G element draws its current out of its first node, which is the current into that port.
gfp outp vss rfp vss -0.1
gfn outn vss rfn vss -0.1
gfxp outp vss rfn vss 0.02
gfxn outn vss rfp vss 0.02
grp rfp vss outp vss 0.006
grn rfn vss outn vss 0.006
grxp rfp vss outn vss -0.002
grxn rfn vss outp vss -0.002

rbias ibias vss 20k
.ends tabrix
