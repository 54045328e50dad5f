* Stand-in pad whose capacitance falls with the level: a junction from the pad to vss, 50 fF, and leaks

.subckt esd_pad pad vdd vss
dstand vss pad junction
cfixed pad vss 50f
rvss pad vss 1g
rvdd vdd pad 2g
.model junction d(is=1e-15 cjo=100f vj=0.7 m=0.5)
.ends esd_pad
