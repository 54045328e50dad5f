* Tabrix input transformer, lumped model
* Pin map: p1 = source of M1 (sp), p2 = vss, s1 = drain of M1 (dp), s2 = load (xp).
* Dots at p1 and s1 with K > 0, so drain current induces +jwM*i_d at the source: Y_in ~ g_m(1+A)(1-n*k).

.subckt xfmr p1 p2 s1 s2 lp=19n ls=14n k=0.65 q=8 fq=2g cwind=5f cmutual=20f rdc=1 tc1=0

* loss of each winding at fq and 27 C, and the part of it that dc does not see
.param w0 = {6.283185307*fq}
.param rqp = {w0*lp/q} rqs = {w0*ls/q}
.param dxp = {max((1-rdc)*rqp, 1m)} dxs = {max((1-rdc)*rqs, 1m)}

* A resistor dx*1.04356 beside an inductor of reactance 5*dx at fq adds exactly dx of loss
* there and 0.20871*dx of reactance, which the main winding gives back; at dc it is a short.
.param lpm = {lp - 0.20871*dxp/w0} lsm = {ls - 0.20871*dxs/w0}

* primary
lp p1 pa {lpm}
lxp pa pb {5*dxp/w0}
rxp pa pb {1.04356*dxp} tc1={tc1}
rp pb p2 {rqp - dxp} tc1={tc1}

* secondary
ls s1 sa {lsm}
lxs sa sb {5*dxs/w0}
rxs sa sb {1.04356*dxs} tc1={tc1}
rs sb s2 {rqs - dxs} tc1={tc1}

* coupling k between the whole windings at fq
kps lp ls {k*sqrt(lp*ls/(lpm*lsm))}

* winding capacitance to the substrate (node 0), half at each end
cp1 p1 0 {cwind*lp/1n/2}
cp2 p2 0 {cwind*lp/1n/2}
cs1 s1 0 {cwind*ls/1n/2}
cs2 s2 0 {cwind*ls/1n/2}

* capacitance between windings, half at each end
cps1 p1 s1 {cmutual/2}
cps2 p2 s2 {cmutual/2}
.ends xfmr
