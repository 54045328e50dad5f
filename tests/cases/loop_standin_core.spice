* Stand-in for the core's bias loop: a gm-C error amplifier driving two fingers of a
* transconductor, loop gain gm1 Z1 gm2 Z2 / (1 + s rg cg) with Z1 loaded by the gates

.subckt standin_nfet d g s b gm=0.5m rg=20k cg=0.5p
rg g gi {rg}
cg gi s {cg}
gd d s gi s {gm}
.ends standin_nfet

.subckt core rs_out vss
* error amplifier: rs up pulls eo up
gea vss eo rs vss 20u
r1 eo vss 5meg
c1 eo vss 5p

* MK in two fingers
xmka rs eo vss vss standin_nfet gm=0.5m
xmkb rs eo vss vss standin_nfet gm=0.5m
r2 rs vss 20k
c2 rs vss 0.2p

* a gate on eo whose drain is not rs stays on the driver side
xsense vss eo rs_out vss standin_nfet gm=0
.ends core
