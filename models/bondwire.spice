* Input bondwire, lumped model: 1.0 nH with Q = 8 at 2 GHz

.subckt bondwire a b lb=1n q=8 fq=2g tc1=0
lb a m {lb}
rb m b {6.283185307*fq*lb/q} tc1={tc1}
.ends bondwire
