* core, extracted by Magic
.subckt core sp sn dp dn vss
X0 dp__label2xt1 ga__label1xt1 sp__label3xt1 vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.25 ps=2 w=1.75 l=0.18
X1 sp__label3xt2 ga__label1xt2 dp__label2xt2 vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.25 ps=2 w=1.75 l=0.18
X2 dp__label2xt3 ga__label1xt3 sp__label3xt3 vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.25 ps=2 w=1.75 l=0.18
X3 dp__label2xt4 ga__label1xt4
+ sp__label3xt4 vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.25 ps=2 w=1.75 l=0.18
X4 dn__label5xt1 gb__label4xt1 sn__label6xt1 vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.25 ps=2 w=1.75 l=0.18
X5 dn__label5xt2 gb__label4xt2 sn__label6xt2 vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.25 ps=2 w=1.75 l=0.18
X6 sn__label6xt3 gb__label4xt3 dn__label5xt3 vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.25 ps=2 w=1.75 l=0.18
X7 dn__label5xt4 gb__label4xt4 sn__label6xt4 vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.25 ps=2 w=1.75 l=0.18
X8 dp__label2xt9 vss sp__label3xt9 vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.25 ps=2 w=1.75 l=0.18
X9 ga__label1xt9 vb sky130_fd_pr__res_generic_po w=1 l=40
Rw0 ga__label1xn0 ga__label1xn1 10
Rw1 ga__label1xn1 ga__label1xn2 10
Rw2 ga__label1xn2 ga__label1xn3 10
Rw3 ga__label1xn3 ga__label1xn4 10
Rw4 ga__label1xn1 ga__label1xt1 20
Rw5 ga__label1xn2 ga__label1xt2 20
Rw6 ga__label1xt3 ga__label1xn3 20
Rw7 ga__label1xn4 ga__label1xt4 20
Rw8 ga__label1xn0 ga__label1xt9 500
Rw9 gb gb__label4xt1 8
Rw10 gb gb__label4xt2 8
Rw11 gb gb__label4xt3 8
Rw12 gb gb__label4xt4 8
Rw13 sp sp__label3xt1 4
Rw14 sp sp__label3xt2 4
Rw15 sp sp__label3xt3 4
Rw16 sp sp__label3xt4 4
Rw17 sp sp__label3xt9 4
Rw18 sn sn__label6xn1 3
Rw19 sn__label6xn1 sn__label6xt1 4
Rw20 sn__label6xn1 sn__label6xt2 4
Rw21 sn__label6xn1 sn__label6xt3 4
Rw22 sn__label6xn1 sn__label6xt4 4
Rw23 dp dp__label2xn1 0.5
Rw24 dn dn__label5xn1 0.5
Cw0 dp__label2xn1 ga__label1xn2 1e-15
Cw1 ga__label1xn4 dp__label2xt3 2.5e-15
Cw3 dp__label2xn1 gb__label4xt2 7e-15
Cw4 dn__label5xn1 gb__label4xt1 4e-15
Cw5 gb dn 2e-15
Cw6 ga__label1xn3 vss 9e-15
Cw7 dp__label2xn1 dn__label5xn1 3e-15
.ends core
