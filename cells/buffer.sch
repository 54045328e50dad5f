v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 440 -600 540 -600 {lab=outp}
N 440 -350 540 -350 {lab=outn}
T {source followers} -40 -720 0 0 0.4 0.4 {}
T {follower gate reference} -40 -220 0 0 0.4 0.4 {}
T {follower replica
one follower finger, 1:30} 180 -50 0 0 0.25 0.25 {}
T {sink replica
30 x 400 ohm, 1:30} 460 -50 0 0 0.25 0.25 {}
T {reference feed
1.9 k, filters with CVBG} 700 -50 0 0 0.25 0.25 {}
T {vbgf decoupling
0.8 pF} 940 -50 0 0 0.25 0.25 {}
T {ac coupling A
1 pF, above follower Cin} -60 -550 0 0 0.25 0.25 {}
T {follower bias A
7.7 k, HP near 20 MHz,
half the noise of 3.9 k} 140 -550 0 0 0.25 0.25 {}
T {follower A
30 x 4 um, 1:30 replica} 360 -550 0 0 0.25 0.25 {}
T {sink A
400 ohm poly: low g_m,
little noise beside a mirror} 940 -550 0 0 0.25 0.25 {}
T {ac coupling B
1 pF, above follower Cin} -60 -300 0 0 0.25 0.25 {}
T {follower bias B
7.7 k, HP near 20 MHz,
half the noise of 3.9 k} 140 -300 0 0 0.25 0.25 {}
T {follower B
30 x 4 um, 1:30 replica} 360 -300 0 0 0.25 0.25 {}
T {sink B
400 ohm poly: low g_m,
little noise beside a mirror} 940 -300 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -900 0 0 {name=p1 lab=xp}
C {devices/ipin.sym} -300 -870 0 0 {name=p2 lab=xn}
C {devices/opin.sym} -320 -840 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -320 -810 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -300 -780 0 0 {name=p5 lab=vbg}
C {devices/iopin.sym} -310 -720 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -310 -690 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -600 0 0 {name=CBA
model=cap_mim_m3_1
W=22
L=22
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l1 lab=ga}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l2 lab=xp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -350 0 0 {name=CBB
model=cap_mim_m3_1
W=22
L=22
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -380 0 0 {name=l3 lab=gb}
C {devices/lab_pin.sym} 0 -320 0 0 {name=l4 lab=xn}
C {sky130_fd_pr/res_generic_po.sym} 200 -600 2 1 {name=RBA
W=1
L=160
model=res_generic_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 200 -630 0 0 {name=l5 lab=vbgf}
C {devices/lab_pin.sym} 200 -570 0 0 {name=l6 lab=ga}
C {sky130_fd_pr/res_generic_po.sym} 200 -350 2 1 {name=RBB
W=1
L=160
model=res_generic_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 200 -380 0 0 {name=l7 lab=vbgf}
C {devices/lab_pin.sym} 200 -320 0 0 {name=l8 lab=gb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -600 0 0 {name=MFA
L=0.15
W=120
nf=30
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
C {devices/lab_pin.sym} 440 -630 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 400 -600 0 0 {name=l10 lab=ga}
C {devices/lab_pin.sym} 440 -570 0 1 {name=l11 lab=outp}
C {devices/lab_pin.sym} 540 -600 0 1 {name=l12 lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -350 0 0 {name=MFB
L=0.15
W=120
nf=30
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
C {devices/lab_pin.sym} 440 -380 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 400 -350 0 0 {name=l14 lab=gb}
C {devices/lab_pin.sym} 440 -320 0 1 {name=l15 lab=outn}
C {devices/lab_pin.sym} 540 -350 0 1 {name=l16 lab=outn}
C {sky130_fd_pr/res_generic_po.sym} 1000 -600 2 1 {name=RKA
W=4
L=33
model=res_generic_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_generic_po.sym} 1000 -350 2 1 {name=RKB
W=4
L=33
model=res_generic_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1000 -630 0 0 {name=l21 lab=outp}
C {devices/lab_pin.sym} 1000 -570 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1000 -380 0 0 {name=l23 lab=outn}
C {devices/lab_pin.sym} 1000 -320 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 -100 0 0 {name=MFR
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
C {devices/lab_pin.sym} 260 -130 0 1 {name=l37 lab=vbg}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l38 lab=vbg}
C {devices/lab_pin.sym} 260 -70 0 1 {name=l39 lab=fr}
C {devices/lab_pin.sym} 260 -100 0 1 {name=l40 lab=fr}
C {sky130_fd_pr/res_generic_po.sym} 520 -100 2 1 {name=RFR
W=1
L=250
model=res_generic_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l41 lab=fr}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 760 -100 2 1 {name=RVG
W=1
L=40
model=res_generic_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 760 -130 0 0 {name=l43 lab=vbg}
C {devices/lab_pin.sym} 760 -70 0 0 {name=l44 lab=vbgf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -100 0 0 {name=CVBG
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -130 0 0 {name=l45 lab=vbgf}
C {devices/lab_pin.sym} 1000 -70 0 0 {name=l46 lab=vss}
