* Lumped coil models: 1 mA into the secondary, open primary; bondwire impedance; loss at 27 and 85 C

.include ../../models/xfmr.spice
.include ../../models/bondwire.spice

xt p1 0 s1 0 xfmr lp=19n ls=15.2n
is 0 s1 dc 0 ac 1m

xb a 0 bondwire
ib 0 a dc 0 ac 1

* windings without capacitance, so that each reads R + jwL
xtm pm 0 sm 0 xfmr cwind=0 cmutual=0 tc1=0.003
ipm 0 pm dc 0 ac 1
ism 0 sm dc 0 ac 1
xtz pz 0 sz 0 xfmr cwind=0 cmutual=0
ipz 0 pz dc 0 ac 1
xbm bm 0 bondwire tc1=0.003
ibm 0 bm dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
ac lin 1 100meg 100meg
wrdata secondary.txt v(p1)
ac lin 1 2g 2g
wrdata bondwire.txt v(a)
wrdata metal_27.txt v(pm) v(sm) v(pz) v(bm)
option temp=85
ac lin 1 2g 2g
wrdata metal_85.txt v(pm) v(sm) v(pz) v(bm)
.endc
.end
