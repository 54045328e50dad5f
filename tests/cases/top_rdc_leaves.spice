* stand-in leaves: every port to vss through 1 Gohm, so only the coils and bondwires carry dc
.subckt core sp sn dp dn xp xn vbg ibias low_gain power_down vdd vss
r1 sp vss 1g
r2 sn vss 1g
r3 dp vss 1g
r4 dn vss 1g
r5 xp vss 1g
r6 xn vss 1g
r7 vbg vss 1g
r8 ibias vss 1g
.ends core

.subckt buffer xp xn outp outn vbg vdd vss
r1 outp vss 1g
r2 outn vss 1g
.ends buffer

.subckt esd_pad pad vdd vss
r1 pad vss 1g
.ends esd_pad
