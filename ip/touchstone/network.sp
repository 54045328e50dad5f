* Tabrix network: S-parameters over 0.1-6 GHz, noise at several source impedances over 1.0-2.5 GHz
.lib "tabrix_corners.lib" tt
.include tabrix_ip.spice

.param low_gain=0
xlna rfp rfn outp outn ibias lg 0 vdd 0 tabrix winding=1 rdc=1
vlg lg 0 {low_gain*vdd}
vdd vdd 0 {vdd}
ib vdd ibias 50u
rib vdd ibias 1meg

* mixer switch gates, inside the network
cop outp 0 150f
con outn 0 150f

* input ports: EMF, resistor, series C and L per side
* The resistors are noiseless because the source's noise is added at 290 K afterwards. rbp and rbn
* keep msp and msn off a floating node. The dc blocks are 1 uF because 1 F ones cost ngspice's ac
* solution about 1e-5 of S; S comes from the port nodes, so their impedance does not enter.
vsp srcp 0 dc 0 ac 0
rsp srcp msp 50 noisy=0
rbp msp 0 1e12 noisy=0
csp msp ksp 1u
lsp ksp rfp 1e-15
vsn srcn 0 dc 0 ac 0
rsn srcn msn 50 noisy=0
rbn msn 0 1e12 noisy=0
csn msn ksn 1u
lsn ksn rfn 1e-15

* output ports: 50 ohm through dc blocks, noiseless, since F does not depend on the load
vop sop 0 dc 0 ac 0
rop sop mop 50 noisy=0
cbp mop outp 1u
von son 0 dc 0 ac 0
ron son mon 50 noisy=0
cbn mon outn 1u

.control
set wr_singlescale
set wr_vecnames

* S-parameters: each port driven in turn, voltages and currents into the four ports
foreach port vsp vsn vop von
  alter $port ac = 1
  ac lin 119 0.1g 6g
  let v1 = v(rfp)
  let v2 = v(rfn)
  let v3 = v(outp)
  let v4 = v(outn)
  let i1 = -i(vsp)
  let i2 = -i(vsn)
  let i3 = -i(vop)
  let i4 = -i(von)
  wrdata port_{$port}.txt v1 v2 v3 v4 i1 i2 i3 i4
  alter $port ac = 0
end

* source networks per side: resistance, series capacitance and series inductance
* These are list variables because a vector made by let stays behind in the plot of the run before.
set rside = ( 50 25 100 50 50 25 100 )
set cside = ( 1u 1u 1u 1u 1.6p 1u 0.8p )
set lside = ( 1e-15 1e-15 1e-15 4n 1e-15 2n 1e-15 )
foreach source 1 2 3 4 5 6 7
  alter rsp = $rside[$source]
  alter rsn = $rside[$source]
  alter csp = $cside[$source]
  alter csn = $cside[$source]
  alter lsp = $lside[$source]
  alter lsn = $lside[$source]

  alter vsp ac = 1
  ac lin 31 1g 2.5g
  let hp2 = mag(v(outp) - v(outn))^2
  let zside = (v(srcp) - v(rfp)) / (-i(vsp))
  set positive = $curplot
  alter vsp ac = 0
  alter vsn ac = 1
  ac lin 31 1g 2.5g
  let hn2 = mag(v(outp) - v(outn))^2
  set negative = $curplot
  alter vsn ac = 0

  noise v(outp,outn) vsp lin 31 1g 2.5g
  setplot previous
  let ndut = onoise_spectrum^2
  let hp2 = {$positive}.hp2
  let hn2 = {$negative}.hn2
  let zside = {$positive}.zside
  wrdata source_{$source}.txt ndut hp2 hn2 zside
end
.endc
.end
