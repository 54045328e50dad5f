* Lumped coil models: 1 mA into the secondary, open primary; bondwire impedance

.include ../../models/xfmr.spice
.include ../../models/bondwire.spice

xt p1 0 s1 0 xfmr lp=19n ls=15.2n
is 0 s1 dc 0 ac 1m

xb a 0 bondwire
ib 0 a dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
ac lin 1 100meg 100meg
wrdata secondary.txt v(p1)
ac lin 1 2g 2g
wrdata bondwire.txt v(a)
.endc
.end
