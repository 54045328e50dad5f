v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 260 -800 360 -800 {lab=vss}
N 260 -550 360 -550 {lab=vss}
N 260 -300 360 -300 {lab=vss}
N 260 -50 360 -50 {lab=vss}
N 780 -50 880 -50 {lab=vdd}
N 1080 -50 1180 -50 {lab=vdd}
N 260 200 360 200 {lab=vbuf}
N 540 200 640 200 {lab=vss}
T {input pair} -40 -920 0 0 0.4 0.4 {}
T {replica bias and mirror} -40 -420 0 0 0.4 0.4 {}
T {follower bias and decoupling} -40 80 0 0 0.4 0.4 {}
T {M1A gate poly R
2.6 ohm, estimated} -60 -750 0 0 0.25 0.25 {}
T {input device A
60 x 1.75 um fingers
Rg near 3 ohm} 180 -750 0 0 0.25 0.25 {}
T {cross coupling A
4.1 pF, far above Cgs} 460 -750 0 0 0.25 0.25 {}
T {gate bias A
2.9 k, light gate load} 700 -750 0 0 0.25 0.25 {}
T {load A
265 ohm sets gain
8 um wide for matching} 940 -750 0 0 0.25 0.25 {}
T {gate wiring A
5 fF estimate} 1180 -750 0 0 0.25 0.25 {}
T {input node sp
40 fF, MIM plate} 1340 -750 0 0 0.25 0.25 {}
T {drain wiring A
10 fF estimate} 1500 -750 0 0 0.25 0.25 {}
T {load wiring A
30 fF, half the load's poly} 1660 -750 0 0 0.25 0.25 {}
T {M1B gate poly R
2.6 ohm, estimated} -60 -500 0 0 0.25 0.25 {}
T {input device B
60 x 1.75 um fingers
Rg near 3 ohm} 180 -500 0 0 0.25 0.25 {}
T {cross coupling B
4.1 pF, far above Cgs} 460 -500 0 0 0.25 0.25 {}
T {gate bias B
2.9 k, light gate load} 700 -500 0 0 0.25 0.25 {}
T {load B
265 ohm sets gain
8 um wide for matching} 940 -500 0 0 0.25 0.25 {}
T {gate wiring B
5 fF estimate} 1180 -500 0 0 0.25 0.25 {}
T {input node sn
40 fF, MIM plate} 1340 -500 0 0 0.25 0.25 {}
T {drain wiring B
10 fF estimate} 1500 -500 0 0 0.25 0.25 {}
T {load wiring B
30 fF, half the load's poly} 1660 -500 0 0 0.25 0.25 {}
T {bias replica
one M1 finger, 1:60} 180 -250 0 0 0.25 0.25 {}
T {replica degeneration
1.8 k, 60 x source R} 460 -250 0 0 0.25 0.25 {}
T {vb feed
1.9 k, filters with CVB} 700 -250 0 0 0.25 0.25 {}
T {vb decoupling
0.8 pF, pole near 100 MHz} 940 -250 0 0 0.25 0.25 {}
T {mirror replica
same finger as MR} 180 0 0 0 0.25 0.25 {}
T {mirror degeneration
same as RR} 460 0 0 0 0.25 0.25 {}
T {pmos mirror input
L 0.5 for matching} 700 0 0 0 0.25 0.25 {}
T {pmos mirror output
1:1 with MP1} 1000 0 0 0 0.25 0.25 {}
T {follower replica
one MFA finger, 1:30} 180 250 0 0 0.25 0.25 {}
T {sink replica
one MSA finger, 1:30} 460 250 0 0 0.25 0.25 {}
T {vbg decoupling
0.8 pF} 740 250 0 0 0.25 0.25 {}
T {vbuf decoupling
0.8 pF} 980 250 0 0 0.25 0.25 {}
T {supply decoupling
3.2 pF} 1220 250 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -1100 0 0 {name=p1 lab=sp}
C {devices/ipin.sym} -300 -1070 0 0 {name=p2 lab=sn}
C {devices/opin.sym} -320 -1040 0 0 {name=p3 lab=dp}
C {devices/opin.sym} -320 -1010 0 0 {name=p4 lab=dn}
C {devices/iopin.sym} -310 -980 0 0 {name=p5 lab=xp}
C {devices/iopin.sym} -310 -950 0 0 {name=p6 lab=xn}
C {devices/opin.sym} -320 -920 0 0 {name=p7 lab=vbg}
C {devices/opin.sym} -320 -890 0 0 {name=p8 lab=vbuf}
C {devices/ipin.sym} -300 -860 0 0 {name=p9 lab=ibias}
C {devices/iopin.sym} -310 -830 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -310 -800 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 -800 0 0 {name=M1A
L=0.18
W=105
nf=60
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -830 0 1 {name=l1 lab=dp}
C {devices/lab_pin.sym} 220 -800 0 0 {name=l2 lab=gai}
C {devices/lab_pin.sym} 260 -770 0 1 {name=l3 lab=sp}
C {devices/lab_pin.sym} 360 -800 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 -550 0 0 {name=M1B
L=0.18
W=105
nf=60
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -580 0 1 {name=l5 lab=dn}
C {devices/lab_pin.sym} 220 -550 0 0 {name=l6 lab=gbi}
C {devices/lab_pin.sym} 260 -520 0 1 {name=l7 lab=sn}
C {devices/lab_pin.sym} 360 -550 0 1 {name=l8 lab=vss}
C {devices/res.sym} 0 -800 0 0 {name=RGPA
value="'48*1.75/0.18/3/60'"
m=1
}
C {devices/lab_pin.sym} 0 -830 0 0 {name=l9 lab=ga}
C {devices/lab_pin.sym} 0 -770 0 0 {name=l10 lab=gai}
C {devices/res.sym} 0 -550 0 0 {name=RGPB
value="'48*1.75/0.18/3/60'"
m=1
}
C {devices/lab_pin.sym} 0 -580 0 0 {name=l11 lab=gb}
C {devices/lab_pin.sym} 0 -520 0 0 {name=l12 lab=gbi}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -800 0 0 {name=CGA
model=cap_mim_m3_1
W=45
L=45
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -830 0 0 {name=l13 lab=ga}
C {devices/lab_pin.sym} 520 -770 0 0 {name=l14 lab=sn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -550 0 0 {name=CGB
model=cap_mim_m3_1
W=45
L=45
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -580 0 0 {name=l15 lab=gb}
C {devices/lab_pin.sym} 520 -520 0 0 {name=l16 lab=sp}
C {sky130_fd_pr/res_generic_po.sym} 760 -800 2 1 {name=RGA
W=1
L=60
model=res_generic_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 760 -830 0 0 {name=l17 lab=vb}
C {devices/lab_pin.sym} 760 -770 0 0 {name=l18 lab=ga}
C {sky130_fd_pr/res_generic_po.sym} 760 -550 2 1 {name=RGB
W=1
L=60
model=res_generic_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 760 -580 0 0 {name=l19 lab=vb}
C {devices/lab_pin.sym} 760 -520 0 0 {name=l20 lab=gb}
C {sky130_fd_pr/res_generic_po.sym} 1000 -800 2 1 {name=RLA
W=8
L=44
model=res_generic_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1000 -830 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1000 -770 0 0 {name=l22 lab=xp}
C {sky130_fd_pr/res_generic_po.sym} 1000 -550 2 1 {name=RLB
W=8
L=44
model=res_generic_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1000 -580 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1000 -520 0 0 {name=l24 lab=xn}
C {sky130_fd_pr/nfet_01v8.sym} 240 -300 0 0 {name=MR
L=0.18
W=1.75
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -330 0 1 {name=l25 lab=ibias}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l26 lab=ibias}
C {devices/lab_pin.sym} 260 -270 0 1 {name=l27 lab=rr}
C {devices/lab_pin.sym} 360 -300 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 520 -300 2 1 {name=RR
W=1
L=37
model=res_generic_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l29 lab=rr}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 760 -300 2 1 {name=RVB
W=1
L=40
model=res_generic_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 760 -330 0 0 {name=l31 lab=ibias}
C {devices/lab_pin.sym} 760 -270 0 0 {name=l32 lab=vb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -300 0 0 {name=CVB
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -330 0 0 {name=l33 lab=vb}
C {devices/lab_pin.sym} 1000 -270 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 -50 0 0 {name=MB
L=0.18
W=1.75
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -80 0 1 {name=l35 lab=pg}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l36 lab=ibias}
C {devices/lab_pin.sym} 260 -20 0 1 {name=l37 lab=rb}
C {devices/lab_pin.sym} 360 -50 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 520 -50 2 1 {name=RB
W=1
L=37
model=res_generic_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 520 -80 0 0 {name=l39 lab=rb}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 760 -50 0 0 {name=MP1
L=0.5
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -20 0 1 {name=l41 lab=pg}
C {devices/lab_pin.sym} 740 -50 0 0 {name=l42 lab=pg}
C {devices/lab_pin.sym} 780 -80 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 880 -50 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -50 0 0 {name=MP2
L=0.5
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -20 0 1 {name=l45 lab=vbg}
C {devices/lab_pin.sym} 1040 -50 0 0 {name=l46 lab=pg}
C {devices/lab_pin.sym} 1080 -80 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1180 -50 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 200 0 0 {name=MFR
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 260 170 0 1 {name=l49 lab=vbg}
C {devices/lab_pin.sym} 220 200 0 0 {name=l50 lab=vbg}
C {devices/lab_pin.sym} 260 230 0 1 {name=l51 lab=vbuf}
C {devices/lab_pin.sym} 360 200 0 1 {name=l52 lab=vbuf}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 200 0 0 {name=MSR
L=0.3
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 170 0 1 {name=l53 lab=vbuf}
C {devices/lab_pin.sym} 500 200 0 0 {name=l54 lab=vbuf}
C {devices/lab_pin.sym} 540 230 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 640 200 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=CVBG
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 800 170 0 0 {name=l57 lab=vbg}
C {devices/lab_pin.sym} 800 230 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 200 0 0 {name=CVBUF
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 170 0 0 {name=l59 lab=vbuf}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 200 0 0 {name=CDD
model=cap_mim_m3_1
W=40
L=40
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 170 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l62 lab=vss}
C {devices/capa.sym} 1400 -800 0 0 {name=CWSP
value=40f
m=1
}
C {devices/lab_pin.sym} 1400 -830 0 0 {name=l63 lab=sp}
C {devices/lab_pin.sym} 1400 -770 0 0 {name=l64 lab=vss}
C {devices/capa.sym} 1400 -550 0 0 {name=CWSN
value=40f
m=1
}
C {devices/lab_pin.sym} 1400 -580 0 0 {name=l65 lab=sn}
C {devices/lab_pin.sym} 1400 -520 0 0 {name=l66 lab=vss}
C {devices/capa.sym} 1560 -800 0 0 {name=CWDP
value=10f
m=1
}
C {devices/lab_pin.sym} 1560 -830 0 0 {name=l67 lab=dp}
C {devices/lab_pin.sym} 1560 -770 0 0 {name=l68 lab=vss}
C {devices/capa.sym} 1560 -550 0 0 {name=CWDN
value=10f
m=1
}
C {devices/lab_pin.sym} 1560 -580 0 0 {name=l69 lab=dn}
C {devices/lab_pin.sym} 1560 -520 0 0 {name=l70 lab=vss}
C {devices/capa.sym} 1720 -800 0 0 {name=CWXP
value=30f
m=1
}
C {devices/lab_pin.sym} 1720 -830 0 0 {name=l71 lab=xp}
C {devices/lab_pin.sym} 1720 -770 0 0 {name=l72 lab=vss}
C {devices/capa.sym} 1720 -550 0 0 {name=CWXN
value=30f
m=1
}
C {devices/lab_pin.sym} 1720 -580 0 0 {name=l73 lab=xn}
C {devices/lab_pin.sym} 1720 -520 0 0 {name=l74 lab=vss}
C {devices/capa.sym} 1240 -800 0 0 {name=CWGA
value=5f
m=1
}
C {devices/lab_pin.sym} 1240 -830 0 0 {name=l75 lab=ga}
C {devices/lab_pin.sym} 1240 -770 0 0 {name=l76 lab=vss}
C {devices/capa.sym} 1240 -550 0 0 {name=CWGB
value=5f
m=1
}
C {devices/lab_pin.sym} 1240 -580 0 0 {name=l77 lab=gb}
C {devices/lab_pin.sym} 1240 -520 0 0 {name=l78 lab=vss}
