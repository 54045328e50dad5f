* Tabrix input pad: capacitance at 2 GHz at the inputs' dc level, and the diodes' leakage

vdd vdd 0 {vdd}

* The inputs sit at 0.086 V at tt and at 0.078-0.095 V over the corners. The pad is read at
* both ends of that range and at tt's level, and pad_ff is the largest of the three.
vlow low 0 dc 0.078 ac 1
vtyp typ 0 dc 0.086 ac 1
vhigh high 0 dc 0.095 ac 1
xlow low vdd 0 esd_pad
xtyp typ vdd 0 esd_pad
xhigh high vdd 0 esd_pad

* leakage pad at tt's level, with supply and ground sources of its own
vleak leak 0 dc 0.086
vleakdd leakdd 0 {vdd}
vleakss leakss 0 0
xleak leak leakdd leakss esd_pad

.control
* Each diode's current from anode to cathode, negative in reverse. The figures hold ngspice's
* gmin (1 pS across each junction), which is most of the diode to vdd's 1.7 pA at tt. ngspice
* warns 'IKR too small' because the kit gives the diodes ikr = 0, and the knee only acts at
* large reverse currents.
op
let ndiode_pa = -1e12 * i(vleakss)
let pdiode_pa = 1e12 * i(vleakdd)
echo "ndiode_pa = $&ndiode_pa"
echo "pdiode_pa = $&pdiode_pa"

ac lin 1 2g 2g
let scale = -1e15 / (2 * pi * frequency)
let pad_low_ff = imag(i(vlow)) * scale
let pad_typ_ff = imag(i(vtyp)) * scale
let pad_high_ff = imag(i(vhigh)) * scale
compose levels values $&pad_low_ff $&pad_typ_ff $&pad_high_ff
let pad_ff = vecmax(levels)
echo "pad_low_ff = $&pad_low_ff"
echo "pad_typ_ff = $&pad_typ_ff"
echo "pad_high_ff = $&pad_high_ff"
echo "pad_ff = $&pad_ff"
.endc
.end
