* Tabrix model blocks: second- and third-order terms of the core halves and of the buffer, two tones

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

* ammeters in the drains
vadp dp cdp 0
vadn dn cdn 0
xcore sp sn cdp cdn xp xn vbg ibias lg 0 vdd 0 core
* control inputs: high gain (low_gain = 1 sets low gain, at vdd) and powered up
.param low_gain=0
vlg lg 0 {low_gain*vdd}

* Two tones held on each source behind 1 uF, in opposite phase on the two sides, and the drains
* held at ac ground, so that the drain currents are the channels' own. Each tone is about what
* -30 dBm from the source puts on a source; the 200 MHz spacing keeps the run short.
cfsp sp fsp 1u
cfsn sn fsn 1u
cfdp dp 0 1u
cfdn dn 0 1u
.param tone=7.071m f1=2.4g f2=2.6g window=10n
vt1p fsp m1p dc 0 sin(0 {tone} {f1})
vt2p m1p 0 dc 0 sin(0 {tone} {f2})
vt1n fsn m1n dc 0 sin(0 {-tone} {f1})
vt2n m1n 0 dc 0 sin(0 {-tone} {f2})

* The buffer on its own input with two tones of what -30 dBm puts on x, loaded as in the amplifier
.param btone=70m
vb1p bxp mbp dc 0 sin(0 {btone} {f1})
vb2p mbp 0 dc 0 sin(0 {btone} {f2})
vb1n bxn mbn dc 0 sin(0 {-btone} {f1})
vb2n mbn 0 dc 0 sin(0 {-btone} {f2})
xbuf bxp bxn outp outn vbg vdd 0 buffer
cop outp 0 150f
con outn 0 150f

.control
set wr_singlescale
set wr_vecnames
save i(vadp) i(vadn) v(outp) v(outn)
* The followers' gates shift their dc through R_B under the tones, about 10 ns a time constant,
* so the terms are read over the last 10 ns of 45.
tran 4p 45n 0 4p
linearize i(vadp) i(vadn) v(outp) v(outn)
wrdata half.txt i(vadp) i(vadn)
wrdata buffer_tones.txt v(outp) v(outn)
.endc
.end
