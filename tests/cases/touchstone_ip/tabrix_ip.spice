* Stand-in for the IP netlist: a passive differential L-section, series 20 ohm per side and
* 1000 ohm across the outputs, so its S-parameters and noise parameters are known in closed form
.subckt tabrix rfp rfn outp outn ibias low_gain power_down vdd vss winding=1 rdc=1
r1p rfp outp 20
r1n rfn outn 20
r2 outp outn 1000
* dc paths for the floating nodes, noiseless so they leave the noise parameters alone
rdp rfp vss 1e12 noisy=0
rdn rfn vss 1e12 noisy=0
rbias ibias vss 10k noisy=0
rlg low_gain vss 10k noisy=0
rpd power_down vss 10k noisy=0
* xp and xn, which the ac bench reads
rxp xp outp 1 noisy=0
rxn xn outn 1 noisy=0
.ends tabrix
