* Tabrix input transformer, lumped model
* Pin map: p1 = source of M1 (sp), p2 = vss, s1 = drain of M1 (dp), s2 = load (xp).
* Dots at p1 and s1 with K > 0, so drain current induces +jwM*i_d at the source: Y_in ~ g_m(1+A)(1-n*k).

.subckt xfmr p1 p2 s1 s2 lp=19n ls=14n k=0.65 q=8 fq=2g cwind=5f cmutual=20f

* windings and their loss, Q = 8 at 2 GHz
lp p1 pm {lp}
rp pm p2 {6.283185307*fq*lp/q}
ls s1 sm {ls}
rs sm s2 {6.283185307*fq*ls/q}
kps lp ls {k}

* winding capacitance to the substrate (node 0), half at each end
cp1 p1 0 {cwind*lp/1n/2}
cp2 p2 0 {cwind*lp/1n/2}
cs1 s1 0 {cwind*ls/1n/2}
cs2 s2 0 {cwind*ls/1n/2}

* capacitance between windings, half at each end
cps1 p1 s1 {cmutual/2}
cps2 p2 s2 {cmutual/2}
.ends xfmr
