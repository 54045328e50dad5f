* Stand-in pad: 150 fF with 2 kohm beside it

.subckt esd_pad pad vdd vss
cpad pad vss 150f
rpad pad vss 2k
.ends esd_pad
