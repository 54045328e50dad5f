* Input pad capacitance at the source node's dc level, 1.5 GHz

.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include NETLIST

vsupply vdd 0 1.8
vground vss 0 0
vpad pad 0 dc 0.09 ac 1
xpad pad vdd vss esd_pad

.control
ac lin 3 1.49g 1.51g
let capacitance = -imag(i(vpad)) / (2 * 3.14159265 * frequency)
meas ac pad_capacitance find capacitance at=1.5g
.endc
.end
