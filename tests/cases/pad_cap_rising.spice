* Stand-in pad whose capacitance rises with the level: a junction from the pad to vdd and 50 fF

.subckt esd_pad pad vdd vss
dstand pad vdd junction
cfixed pad vss 50f
.model junction d(is=1e-15 cjo=100f vj=0.7 m=0.5)
.ends esd_pad
