* Model known answer: IIP2 from a2 of 0.11 and 0.09 A/V^2 on the two halves, matched to 100 ohm

* -30 dBm available a tone from the 100 ohm source
vt1p srcp mid1p dc 0 sin(0 14.142m 2.40g)
vt2p mid1p 0 dc 0 sin(0 14.142m 2.44g)
vt1n srcn mid1n dc 0 sin(0 -14.142m 2.40g)
vt2n mid1n 0 dc 0 sin(0 -14.142m 2.44g)
rsp srcp ap 50
rsn srcn an 50
cbp ap rfp 100n
cbn an rfn 100n
ndut rfp rfn outp outn 0 0 known

* g_m(1+A) = 20 mS a side matches 50 ohm with k = 0; a2p and a2n come from the test
.model known tabrix_model lb=1e-15 qb=1e12 cpad=0 lp=1m ls=1n k=0 q=1e12 cwind=0 cmutual=0
+ gm=10.810811m aneg=0.85 gds=0 rl=300 gbt=1 gbo=1 a2p=A_P a2n=A_N
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
pre_osdi tabrix.osdi
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 2p 100n 0 2p
linearize v(outp) v(outn)
wrdata ip2.txt v(outp) v(outn)
.endc
.end
