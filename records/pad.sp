* Tabrix pad record: capacitance of one input pad at 2 GHz at the inputs' dc level

vdd vdd 0 {vdd}

* The inputs sit at 0.086 V at tt and at 0.078-0.095 V over the corners (record dc), so the pad
* is read at the typical level and at both ends of that range.
vtyp typ 0 dc 0.086 ac 1
vlow low 0 dc 0.078 ac 1
vhigh high 0 dc 0.095 ac 1
xtyp typ vdd 0 esd_pad
xlow low vdd 0 esd_pad
xhigh high vdd 0 esd_pad

.control
* The diodes' dc current at the typical level, both reverse-biased. ngspice warns 'IKR too small'
* because the kit gives them ikr = 0, and the knee only acts at large reverse currents.
op
let ndiode_pa = 1e12 * @d.xtyp.xdn.dsky130_fd_pr__diode_pw2nd_05v5[id]
let pdiode_pa = 1e12 * @d.xtyp.xdp.dsky130_fd_pr__diode_pd2nw_05v5[id]
echo "ndiode_pa = $&ndiode_pa"
echo "pdiode_pa = $&pdiode_pa"

ac lin 3 1.99g 2.01g
let omega = 2 * pi * frequency
let typical = -1e15 * imag(i(vtyp)) / omega
let lowest = -1e15 * imag(i(vlow)) / omega
let highest = -1e15 * imag(i(vhigh)) / omega
meas ac pad_ff find typical at=2g
meas ac pad_low_ff find lowest at=2g
meas ac pad_high_ff find highest at=2g
.endc
.end
