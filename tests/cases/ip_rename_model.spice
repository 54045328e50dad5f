* stand-in top level with a .model card
.model dfast d is=1e-14

.subckt tabrix rfp rfn outp outn ibias vdd vss
d1 rfp outp dfast
.ends tabrix
