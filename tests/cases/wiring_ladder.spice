* core, extracted by Magic
.subckt core sp sn dp dn xp xn vss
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
Rw0 ga ga__label1xn1 10
Rw1 ga__label1xn1 ga__label1xn2 10
Rw2 ga__label1xn2 ga__label1xn3 10
Rw3 ga__label1xn3 ga__label1xn4 10
Rw4 ga__label1xn1 ga__label1xt1 20
Rw5 ga__label1xn2 ga__label1xt2 20
Rw6 ga__label1xt3 ga__label1xn3 20
Rw7 ga__label1xn4 ga__label1xt4 20
Rw8 ga ga__label1xt9 500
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
Rw25 dp__label2xn1 dp__label2xt1 2
Rw26 dp__label2xn1 dp__label2xt2 2
Rw27 dp__label2xt3 dp__label2xn1 2
Rw28 dp__label2xn1 dp__label2xt4 2
Rw29 dp__label2xn1 dp__label2xt9 2
Rw30 dn__label5xn1 dn__label5xt1 6
Rw31 dn__label5xn1 dn__label5xt2 6
Rw32 dn__label5xn1 dn__label5xt3 6
Rw33 dn__label5xt4 dn__label5xn1 6
Cw0 dp__label2xn1 ga__label1xn2 1e-15
Cw1 ga__label1xn4 dp__label2xt3 2.5e-15
Cw2 dp ga__label1xt1 0.5e-15
Cw3 dp__label2xn1 gb__label4xt2 7e-15
Cw4 dn__label5xn1 gb__label4xt1 4e-15
Cw5 gb dn 2e-15
Cw6 ga__label1xn3 vss 9e-15
Cw7 dp__label2xn1 dn__label5xn1 3e-15
Cw8 sp__label3xt1 vss 5e-15
Cw9 sp sn 1e-15
Cw10 sn__label6xn1 vss 4.2e-15
Cw11 xp vss 10e-15
Cw12 xn vss 10.1e-15
Cw13 xp xn 0.5e-15
Cw14 dp dp__label2xt1 1e-15
.ends core
