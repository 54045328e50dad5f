* Two low-gain shunt halves with known wiring: plate 5 ohm a side, drain 5 ohm (p, two 10 ohm in
* parallel) and 8 ohm (n), middle 6 ohm a side; the n side's drain net carries 3 fF more
.subckt core xp xn swg swm vss
X1 xp shp__t1 sky130_fd_pr__cap_mim_m3_1 l=24 w=24
R1 shp__t1 shp__a 2
R2 shp__a shp__t0 3
X2 swp__t2 shp__t0 sky130_fd_pr__res_generic_po w=4 l=1
R3 swp__t2 swp__t0 10
R4 swp__t2 swp__t0 10
X3 swp__t0 swg swm__t1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
R5 swm__t1 swm 6
C1 shp__t1 0 10e-15
C2 swp__t0 0 3e-15
C3 xp shp__a 40e-15
X4 xn shn__t1 sky130_fd_pr__cap_mim_m3_1 l=24 w=24
R6 shn__t1 shn__a 2
R7 shn__a shn__t0 3
X5 swn__t2 shn__t0 sky130_fd_pr__res_generic_po w=4 l=1
R8 swn__t2 swn__t0 8
X6 swn__t0 swg swm__t0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
R9 swm__t0 swm 6
C4 shn__t1 0 10e-15
C5 swn__t0 0 6e-15
C6 xn shn__a 40e-15
.ends core
