* Model known answer in low gain: the shunt's R_SH per half beside the 300 ohm load, C_SH a short

vp rfp 0 dc 0 ac 0.5
vn rfn 0 dc 0 ac -0.5
vlg lg 0 LOW_GAIN
ndut rfp rfn outp outn lg 0 known

* No parasitics; L_P of 1 mH leaves the input conductance g_m(1+A)(1-n k) alone.
* n k = 0.65 sqrt(0.7159763 / 1) = 0.55
.model known tabrix_model lb=1e-15 qb=1e12 cpad=0 lp=1m ls=0.7159763m k=0.65 q=1e12 cwind=0 cmutual=0
+ gm=24m aneg=0.85 gds=0 rl=300 gbt=1 gbo=1 rsh=R_SH csh=1

.control
pre_osdi tabrix.osdi
set wr_singlescale
set wr_vecnames
ac lin 3 1g 2g
let gain = (v(outp) - v(outn)) / (v(rfp) - v(rfn))
let zin = (v(rfp) - v(rfn)) / (-i(vp))
wrdata gain.txt gain zin
.endc
.end
