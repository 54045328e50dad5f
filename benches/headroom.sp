* Tabrix headroom: least V_DS - V_DSsat of every transistor under the two IIP3 tones

.include ../netlist/tabrix.spice

vdd vdd 0 {vdd}
ib vdd ibias 50u
rib vdd ibias 1meg

xdut rfp rfn outp outn ibias vdd 0 tabrix
cop outp 0 150f
con outn 0 150f

* -30 dBm available a tone at 2.40 and 2.44 GHz
vt1p srcp mid1p dc 0 sin(0 14.142m 2.40g)
vt2p mid1p 0 dc 0 sin(0 14.142m 2.44g)
vt1n srcn mid1n dc 0 sin(0 -14.142m 2.40g)
vt2n mid1n 0 dc 0 sin(0 -14.142m 2.44g)
rsp srcp ap 50
rsn srcn an 50
cbp ap rfp 100n
cbn an rfn 100n

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save @m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xm1b.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xm1b.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xmr.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmr.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xmb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xmp1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xmp2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmp2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xmfr.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xmfr.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xmsr.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xmsr.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xbuf.xmfa.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbuf.xmfa.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xbuf.xmfb.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbuf.xmfb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xbuf.xmsa.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbuf.xmsa.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xbuf.xmsb.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbuf.xmsb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
tran 5p 50n 0 5p
linearize
wrdata headroom.txt @m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm1b.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xm1b.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xmr.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmr.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xmb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xmb.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xmp1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmp1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xmp2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmp2.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xmfr.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xmfr.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcore.xmsr.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xmsr.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xbuf.xmfa.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbuf.xmfa.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xbuf.xmfb.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbuf.xmfb.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xbuf.xmsa.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbuf.xmsa.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xbuf.xmsb.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbuf.xmsb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.endc
.end
