v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pad to vss diode
70 um2, pad near 190 fF} -60 -250 0 0 0.25 0.25 {}
T {pad to vdd diode
70 um2, pad near 190 fF} 180 -250 0 0 0.25 0.25 {}
C {devices/iopin.sym} -310 -420 0 0 {name=p1 lab=pad}
C {devices/iopin.sym} -310 -390 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -310 -360 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/diode.sym} 0 -300 0 0 {name=DN
model=diode_pw2nd_05v5
area=70
perim=34
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l2 lab=pad}
C {sky130_fd_pr/diode.sym} 240 -300 0 0 {name=DP
model=diode_pd2nw_05v5
area=70
perim=34
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -270 0 0 {name=l3 lab=pad}
C {devices/lab_pin.sym} 240 -330 0 0 {name=l4 lab=vdd}
