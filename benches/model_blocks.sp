* Tabrix model blocks: port admittances of the core with its coils and pads, and of the buffer

.include header.spice
.include cells.spice
.include passives.spice

vdd vdd 0 {vdd}
ib vdd ibias 50u
rib vdd ibias 1meg

* pads and coils at their design values, so that the core biases as in the amplifier
vapadp sp padp 0
vapadn sn padn 0
xpadp padp vdd 0 esd_pad
xpadn padn vdd 0 esd_pad
xtp sp 0 dp xp xfmr
xtn sn 0 dn xn xfmr

* ammeters in the core's ports
vasp sp csp 0
vasn sn csn 0
vadp dp cdp 0
vadn dn cdn 0
vaxp xp cxp 0
vaxn xn cxn 0
xcore csp csn cdp cdn cxp cxn vbg ibias lg 0 vdd 0 core
* control inputs: high gain (low_gain = 1 sets low gain, at vdd) and powered up
.param low_gain=0
vlg lg 0 {low_gain*vdd}

* Each port net is held by a source behind 1 uF, which sets its ac voltage and leaves its dc alone.
cfsp sp fsp 1u
cfsn sn fsn 1u
cfdp dp fdp 1u
cfdn dn fdn 1u
cfxp xp fxp 1u
cfxn xn fxn 1u
vfsp fsp 0 dc 0 ac 0
vfsn fsn 0 dc 0 ac 0
vfdp fdp 0 dc 0 ac 0
vfdn fdn 0 dc 0 ac 0
vfxp fxp 0 dc 0 ac 0
vfxn fxn 0 dc 0 ac 0

* the buffer on its own input, loaded as in the amplifier
vbxp bxp 0 dc 0 ac 0
vbxn bxn 0 dc 0 ac 0
xbuf bxp bxn outp outn vbg vdd 0 buffer
cop outp 0 150f
con outn 0 150f
iop 0 outp dc 0 ac 0
ion 0 outn dc 0 ac 0

* port currents as voltages, for the noise runs
hsp nsp 0 vasp 1
hsn nsn 0 vasn 1
hdp ndp 0 vadp 1
hdn ndn 0 vadn 1
hxp nxp 0 vaxp 1
hxn nxn 0 vaxn 1

.control
set wr_singlescale
set wr_vecnames
set sweep = ( lin 7 1g 2.5g )

* core: each port pair in differential and in common mode
foreach port s d x
  alter vf{$port}p acmag = 0.5
  alter vf{$port}n acmag = -0.5
  ac $sweep
  wrdata core_{$port}_dm.txt i(vasp) i(vasn) i(vadp) i(vadn) i(vaxp) i(vaxn) i(vapadp) i(vapadn)
  alter vf{$port}n acmag = 0.5
  ac $sweep
  wrdata core_{$port}_cm.txt i(vasp) i(vasn) i(vadp) i(vadn) i(vaxp) i(vaxn) i(vapadp) i(vapadn)
  alter vf{$port}p acmag = 0
  alter vf{$port}n acmag = 0
end

* buffer: driven at its input, then at its output with the input held
alter vbxp acmag = 0.5
alter vbxn acmag = -0.5
ac $sweep
wrdata buffer_in.txt i(vbxp) i(vbxn) v(outp) v(outn)
alter vbxp acmag = 0
alter vbxn acmag = 0
alter iop acmag = 0.5
alter ion acmag = -0.5
ac $sweep
wrdata buffer_out.txt v(outp) v(outn)
alter iop acmag = 0
alter ion acmag = 0

* Short-circuit noise currents of the core's port pairs with every port held, and the buffer's
* output noise with its input held; the spectra sit in the plot before the integrated one.
foreach port s d x
  noise v(n{$port}p,n{$port}n) vfsp $sweep
  setplot previous
  let psd = onoise_spectrum^2
  wrdata noise_{$port}.txt psd
end
noise v(outp,outn) vfsp $sweep
setplot previous
let psd = onoise_spectrum^2
wrdata noise_out.txt psd

* the x ports again in differential mode with low gain set, for the shunt
alterparam low_gain = 1
reset
alter vfxp acmag = 0.5
alter vfxn acmag = -0.5
ac $sweep
wrdata core_x_dm_low_gain.txt i(vaxp) i(vaxn)
.endc
.end
