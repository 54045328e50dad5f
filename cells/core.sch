v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 260 -800 360 -800 {lab=vss}
N 260 -550 360 -550 {lab=vss}
T {input pair} -40 -920 0 0 0.4 0.4 {}
T {reference mirror} -40 -420 0 0 0.4 0.4 {}
T {replica, held to the sources' dc level} -40 -170 0 0 0.4 0.4 {}
T {sense of V(sp) and V(sn), error amplifier} -40 80 0 0 0.4 0.4 {}
T {input device A
60 x 1.75 um fingers
L 0.18 keeps R_L/r_o small} 180 -750 0 0 0.25 0.25 {}
T {cross coupling A
4.1 pF, far above Cgs
bottom plate on sn} 460 -750 0 0 0.25 0.25 {}
T {gate bias A
5.8 k, light gate load
and half the noise of 2.9 k} 700 -750 0 0 0.25 0.25 {}
T {load A
265 ohm sets gain
8 um wide for matching} 940 -750 0 0 0.25 0.25 {}
T {input device B
60 x 1.75 um fingers
L 0.18 keeps R_L/r_o small} 180 -500 0 0 0.25 0.25 {}
T {cross coupling B
4.1 pF, far above Cgs
bottom plate on sp} 460 -500 0 0 0.25 0.25 {}
T {gate bias B
5.8 k, light gate load
and half the noise of 2.9 k} 700 -500 0 0 0.25 0.25 {}
T {load B
265 ohm sets gain
8 um wide for matching} 940 -500 0 0 0.25 0.25 {}
T {reference diode
50 uA in, L 0.5 to match} 180 -250 0 0 0.25 0.25 {}
T {reference copy
1:1 into the pmos diode} 460 -250 0 0 0.25 0.25 {}
T {pmos diode
L 0.5 for matching,
wide for a low V_DSsat} 740 -250 0 0 0.25 0.25 {}
T {replica feed
2:1, 100 uA, one 50 uA
for each replica finger} 1020 -250 0 0 0.25 0.25 {}
T {buffer reference feed
1:1, 50 uA to vbg} 1300 -250 0 0 0.25 0.25 {}
T {replica
two M1 fingers, 1:30,
dummies at both ends} 180 0 0 0 0.25 0.25 {}
T {vb feed
400 ohm, short for a fast start-up} 460 0 0 0 0.25 0.25 {}
T {vb decoupling
0.8 pF, pole near 100 MHz} 700 0 0 0 0.25 0.25 {}
T {replica source feed
lvt follower, adds up to 400 uA,
8 fingers hold its V_GS low at that,
which keeps MEA out of triode
so that rs follows sense} 940 0 0 0 0.25 0.25 {}
T {sense A
9.6 k, carries no dc} -60 250 0 0 0.25 0.25 {}
T {sense B
9.6 k, mean of sp and sn} 140 250 0 0 0.25 0.25 {}
T {sense filter
0.2 pF, RF off the amplifier} 340 250 0 0 0.25 0.25 {}
T {amplifier tail
12.5 uA, 1:4 off MP1} 580 250 0 0 0.25 0.25 {}
T {input at replica source
L 1 for offset,
well on its source} 840 250 0 0 0.25 0.25 {}
T {input at sense
same as MEA} 1100 250 0 0 0.25 0.25 {}
T {load diode
L 1 for offset} 1360 250 0 0 0.25 0.25 {}
T {load copy
output eo drives MJ} 1620 250 0 0 0.25 0.25 {}
T {dominant pole
0.2 pF on eo} 1840 250 0 0 0.25 0.25 {}
T {supply decoupling
3.2 pF} 180 500 0 0 0.25 0.25 {}
T {replica source resistor
165 ohm (4 um wide): 16 mV at
100 uA, below the least V(sp)} 1180 0 0 0 0.25 0.25 {}
T {power-down switches, gates on power_down} 2100 -200 0 0 0.4 0.4 {}
T {reference pull-down
1 um: sinks the 50 uA reference
at 29-63 mV, far below MN0's V_th} 2160 -120 0 0 0.25 0.25 {}
T {loop output pull-down
0.42 um, the least: carries only
CC's charge, and its leakage
must not offset the loop} 2520 -120 0 0 0.25 0.25 {}
T {M1 gate bias pull-down
0.42 um, the least: both C_G
discharge through R_G, which
sets the speed, not the switch} 2160 230 0 0 0.25 0.25 {}
T {follower bias pull-down
0.42 um, the least: CVBG and
the follower gates discharge
through RVG and R_B} 2520 230 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -1100 0 0 {name=p1 lab=sp}
C {devices/ipin.sym} -300 -1070 0 0 {name=p2 lab=sn}
C {devices/opin.sym} -320 -1040 0 0 {name=p3 lab=dp}
C {devices/opin.sym} -320 -1010 0 0 {name=p4 lab=dn}
C {devices/iopin.sym} -310 -980 0 0 {name=p5 lab=xp}
C {devices/iopin.sym} -310 -950 0 0 {name=p6 lab=xn}
C {devices/opin.sym} -320 -920 0 0 {name=p7 lab=vbg}
C {devices/ipin.sym} -300 -890 0 0 {name=p9 lab=ibias}
C {devices/ipin.sym} -300 -770 0 0 {name=p12 lab=low_gain}
C {devices/ipin.sym} -300 -740 0 0 {name=p13 lab=power_down}
C {devices/iopin.sym} -310 -860 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -310 -830 0 0 {name=p11 lab=vss}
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
C {devices/lab_pin.sym} 220 -800 0 0 {name=l2 lab=ga}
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
C {devices/lab_pin.sym} 220 -550 0 0 {name=l6 lab=gb}
C {devices/lab_pin.sym} 260 -520 0 1 {name=l7 lab=sn}
C {devices/lab_pin.sym} 360 -550 0 1 {name=l8 lab=vss}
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
L=120
model=res_generic_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 760 -830 0 0 {name=l17 lab=vb}
C {devices/lab_pin.sym} 760 -770 0 0 {name=l18 lab=ga}
C {sky130_fd_pr/res_generic_po.sym} 760 -550 2 1 {name=RGB
W=1
L=120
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

C {sky130_fd_pr/nfet_01v8.sym} 240 -300 0 0 {name=MN0
L=0.5
W=2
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
C {devices/lab_pin.sym} 260 -330 0 1 {name=l101 lab=ibias}
C {devices/lab_pin.sym} 260 -270 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l103 lab=ibias}
C {devices/lab_pin.sym} 260 -300 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 -300 0 0 {name=MN1
L=0.5
W=2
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
C {devices/lab_pin.sym} 540 -330 0 1 {name=l105 lab=pg}
C {devices/lab_pin.sym} 540 -270 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l107 lab=ibias}
C {devices/lab_pin.sym} 540 -300 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MP1
L=0.5
W=40
nf=8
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
C {devices/lab_pin.sym} 820 -330 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l110 lab=pg}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l111 lab=pg}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -300 0 0 {name=MP3
L=0.5
W=80
nf=16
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
C {devices/lab_pin.sym} 1100 -330 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1100 -270 0 1 {name=l114 lab=vbr}
C {devices/lab_pin.sym} 1060 -300 0 0 {name=l115 lab=pg}
C {devices/lab_pin.sym} 1100 -300 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -300 0 0 {name=MP2
L=0.5
W=40
nf=8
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
C {devices/lab_pin.sym} 1380 -330 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1380 -270 0 1 {name=l118 lab=vbg}
C {devices/lab_pin.sym} 1340 -300 0 0 {name=l119 lab=pg}
C {devices/lab_pin.sym} 1380 -300 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 -50 0 0 {name=MR
L=0.18
W=3.5
nf=2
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
C {devices/lab_pin.sym} 260 -80 0 1 {name=l121 lab=vbr}
C {devices/lab_pin.sym} 260 -20 0 1 {name=l122 lab=rs}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l123 lab=vbr}
C {devices/lab_pin.sym} 260 -50 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 520 -50 2 1 {name=RVB
W=1
L=8
model=res_generic_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 520 -80 0 0 {name=l125 lab=vbr}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l126 lab=vb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -50 0 0 {name=CVB
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 760 -80 0 0 {name=l127 lab=vb}
C {devices/lab_pin.sym} 760 -20 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -50 0 0 {name=MJ
L=0.18
W=32
nf=8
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
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1020 -20 0 1 {name=l130 lab=rs}
C {devices/lab_pin.sym} 980 -50 0 0 {name=l131 lab=eo}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 0 200 2 1 {name=RSA
W=0.5
L=100
model=res_generic_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 170 0 0 {name=l133 lab=sp}
C {devices/lab_pin.sym} 0 230 0 0 {name=l134 lab=sense}
C {sky130_fd_pr/res_generic_po.sym} 200 200 2 1 {name=RSB
W=0.5
L=100
model=res_generic_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 200 170 0 0 {name=l135 lab=sn}
C {devices/lab_pin.sym} 200 230 0 0 {name=l136 lab=sense}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=CS
model=cap_mim_m3_1
W=10
L=10
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 170 0 0 {name=l137 lab=sense}
C {devices/lab_pin.sym} 400 230 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 200 0 0 {name=MET
L=0.5
W=10
nf=2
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
C {devices/lab_pin.sym} 660 170 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 660 230 0 1 {name=l140 lab=et}
C {devices/lab_pin.sym} 620 200 0 0 {name=l141 lab=pg}
C {devices/lab_pin.sym} 660 200 0 1 {name=l142 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MEA
L=1
W=4
nf=2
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
C {devices/lab_pin.sym} 920 170 0 1 {name=l143 lab=et}
C {devices/lab_pin.sym} 920 230 0 1 {name=l144 lab=eo}
C {devices/lab_pin.sym} 880 200 0 0 {name=l145 lab=rs}
C {devices/lab_pin.sym} 920 200 0 1 {name=l146 lab=et}
C {sky130_fd_pr/pfet_01v8.sym} 1160 200 0 0 {name=MEB
L=1
W=4
nf=2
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
C {devices/lab_pin.sym} 1180 170 0 1 {name=l147 lab=et}
C {devices/lab_pin.sym} 1180 230 0 1 {name=l148 lab=ed}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l149 lab=sense}
C {devices/lab_pin.sym} 1180 200 0 1 {name=l150 lab=et}
C {sky130_fd_pr/nfet_01v8.sym} 1420 200 0 0 {name=MLA
L=1
W=2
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
C {devices/lab_pin.sym} 1440 170 0 1 {name=l151 lab=ed}
C {devices/lab_pin.sym} 1440 230 0 1 {name=l152 lab=vss}
C {devices/lab_pin.sym} 1400 200 0 0 {name=l153 lab=ed}
C {devices/lab_pin.sym} 1440 200 0 1 {name=l154 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 200 0 0 {name=MLB
L=1
W=2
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
C {devices/lab_pin.sym} 1700 170 0 1 {name=l155 lab=eo}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l156 lab=vss}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l157 lab=ed}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l158 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 200 0 0 {name=CC
model=cap_mim_m3_1
W=10
L=10
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 170 0 0 {name=l159 lab=eo}
C {devices/lab_pin.sym} 1900 230 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 450 0 0 {name=CDD
model=cap_mim_m3_1
W=40
L=40
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 240 420 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 240 480 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 1240 -50 2 1 {name=R0
W=4
L=14
model=res_generic_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1240 -80 0 0 {name=l200 lab=rs}
C {devices/lab_pin.sym} 1240 -20 0 0 {name=l201 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 50 0 0 {name=MSI
L=0.15
W=1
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
C {devices/lab_pin.sym} 2220 20 0 1 {name=l300 lab=ibias}
C {devices/lab_pin.sym} 2180 50 0 0 {name=l301 lab=power_down}
C {devices/lab_pin.sym} 2220 80 0 1 {name=l302 lab=vss}
C {devices/lab_pin.sym} 2220 50 0 1 {name=l303 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2560 50 0 0 {name=MSE
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 2580 20 0 1 {name=l304 lab=eo}
C {devices/lab_pin.sym} 2540 50 0 0 {name=l305 lab=power_down}
C {devices/lab_pin.sym} 2580 80 0 1 {name=l306 lab=vss}
C {devices/lab_pin.sym} 2580 50 0 1 {name=l307 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=MSB
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 2220 370 0 1 {name=l308 lab=vb}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l309 lab=power_down}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l310 lab=vss}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l311 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2560 400 0 0 {name=MSG
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 2580 370 0 1 {name=l312 lab=vbg}
C {devices/lab_pin.sym} 2540 400 0 0 {name=l313 lab=power_down}
C {devices/lab_pin.sym} 2580 430 0 1 {name=l314 lab=vss}
C {devices/lab_pin.sym} 2580 400 0 1 {name=l315 lab=vss}
T {low-gain shunt, ac-coupled across xp and xn} 2100 -1100 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 -980 0 0 {name=CSA
model=cap_mim_m3_1
W=24
L=24
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2160 -1010 0 0 {name=l401 lab=xp}
C {devices/lab_pin.sym} 2160 -950 0 0 {name=l402 lab=shp}
T {shunt coupling A
1.15 pF, 68 ohm at 2 GHz;
larger loads xp more when off} 2100 -930 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_generic_po.sym} 2360 -980 2 1 {name=RHA
W=4
L=1
model=res_generic_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2360 -1010 0 0 {name=l403 lab=shp}
C {devices/lab_pin.sym} 2360 -950 0 0 {name=l404 lab=swp}
T {shunt half A
12 ohm, short: the switches
set the step, and their third
order offsets the pair's} 2300 -930 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -980 0 0 {name=MSWA
L=0.15
W=10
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
C {devices/lab_pin.sym} 2580 -1010 0 1 {name=l405 lab=swp}
C {devices/lab_pin.sym} 2540 -980 0 0 {name=l406 lab=swg}
C {devices/lab_pin.sym} 2580 -950 0 1 {name=l407 lab=swm}
C {devices/lab_pin.sym} 2580 -980 0 1 {name=l408 lab=vss}
T {low-gain switch A
10 um, in series with its
mirror image: about 150 ohm
across the halves at tt} 2500 -930 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_generic_po.sym} 2800 -980 2 1 {name=RBA
W=0.5
L=196
model=res_generic_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2800 -1010 0 0 {name=l409 lab=swp}
C {devices/lab_pin.sym} 2800 -950 0 0 {name=l410 lab=vss}
T {channel hold A
19 k to vss, a light
load on x when off} 2740 -930 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 -730 0 0 {name=CSB
model=cap_mim_m3_1
W=24
L=24
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2160 -760 0 0 {name=l411 lab=xn}
C {devices/lab_pin.sym} 2160 -700 0 0 {name=l412 lab=shn}
T {shunt coupling B
1.15 pF, 68 ohm at 2 GHz;
larger loads xn more when off} 2100 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_generic_po.sym} 2360 -730 2 1 {name=RHB
W=4
L=1
model=res_generic_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2360 -760 0 0 {name=l413 lab=shn}
C {devices/lab_pin.sym} 2360 -700 0 0 {name=l414 lab=swn}
T {shunt half B
12 ohm, short: the switches
set the step, and their third
order offsets the pair's} 2300 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -730 0 0 {name=MSWB
L=0.15
W=10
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
C {devices/lab_pin.sym} 2580 -760 0 1 {name=l415 lab=swn}
C {devices/lab_pin.sym} 2540 -730 0 0 {name=l416 lab=swg}
C {devices/lab_pin.sym} 2580 -700 0 1 {name=l417 lab=swm}
C {devices/lab_pin.sym} 2580 -730 0 1 {name=l418 lab=vss}
T {low-gain switch B
10 um, in series with its
mirror image: about 150 ohm
across the halves at tt} 2500 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_generic_po.sym} 2800 -730 2 1 {name=RBB
W=0.5
L=196
model=res_generic_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2800 -760 0 0 {name=l419 lab=swn}
C {devices/lab_pin.sym} 2800 -700 0 0 {name=l420 lab=vss}
T {channel hold B
19 k to vss, a light
load on x when off} 2740 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_generic_po.sym} 2800 -480 2 1 {name=RSG
W=0.5
L=50
model=res_generic_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2800 -510 0 0 {name=l421 lab=low_gain}
C {devices/lab_pin.sym} 2800 -450 0 0 {name=l422 lab=swg}
T {switch gate feed
4.8 k from low_gain} 2740 -430 0 0 0.25 0.25 {}
