v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tabrix: gain from the input port to the outputs at 2 GHz} -240 -460 0 0 0.5 0.5 {}
T {floating 100 ohm source} -240 -170 0 0 0.3 0.3 {}
T {mixer switch gates} 620 -170 0 0 0.3 0.3 {}
T {low_gain at vdd selects low gain} 220 -420 0 0 0.25 0.25 {}
C {tabrix.sym} 400 0 0 0 {name=xlna winding=1 rdc=1}
C {lab_pin.sym} 300 -60 0 0 {name=p1 lab=rfp}
C {lab_pin.sym} 300 -40 0 0 {name=p2 lab=rfn}
C {lab_pin.sym} 500 -60 0 1 {name=p3 lab=outp}
C {lab_pin.sym} 500 -40 0 1 {name=p4 lab=outn}
C {lab_pin.sym} 300 20 0 0 {name=p5 lab=ibias}
C {lab_pin.sym} 300 40 0 0 {name=p6 lab=lg}
C {lab_pin.sym} 300 60 0 0 {name=p7 lab=0}
C {lab_pin.sym} 400 -120 0 0 {name=p8 lab=vdd}
C {lab_pin.sym} 400 120 0 0 {name=p9 lab=0}
C {vsource.sym} 0 -330 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 0 -360 0 0 {name=p10 lab=vdd}
C {lab_pin.sym} 0 -300 0 0 {name=p11 lab=0}
C {isource.sym} 120 -330 0 0 {name=Ib value=50u}
C {lab_pin.sym} 120 -360 0 0 {name=p12 lab=vdd}
C {lab_pin.sym} 120 -300 0 0 {name=p13 lab=ibias}
C {vsource.sym} 240 -330 0 0 {name=Vlg value=\{low_gain*vdd\} savecurrent=false}
C {lab_pin.sym} 240 -360 0 0 {name=p14 lab=lg}
C {lab_pin.sym} 240 -300 0 0 {name=p15 lab=0}
C {vsource.sym} -200 0 0 0 {name=Vs value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} -200 -30 0 0 {name=p16 lab=ap}
C {lab_pin.sym} -200 30 0 0 {name=p17 lab=an}
C {res.sym} -60 -90 0 0 {name=Rsp value=50 m=1}
C {lab_pin.sym} -60 -120 0 0 {name=p18 lab=ap}
C {lab_pin.sym} -60 -60 0 0 {name=p19 lab=rfp}
C {res.sym} -60 90 0 0 {name=Rsn value=50 m=1}
C {lab_pin.sym} -60 60 0 0 {name=p20 lab=an}
C {lab_pin.sym} -60 120 0 0 {name=p21 lab=rfn}
C {capa.sym} 660 -90 0 0 {name=Cop value=150f m=1}
C {lab_pin.sym} 660 -120 0 0 {name=p22 lab=outp}
C {lab_pin.sym} 660 -60 0 0 {name=p23 lab=0}
C {capa.sym} 760 -90 0 0 {name=Con value=150f m=1}
C {lab_pin.sym} 760 -120 0 0 {name=p24 lab=outn}
C {lab_pin.sym} 760 -60 0 0 {name=p25 lab=0}
C {code_shown.sym} -240 200 0 0 {name=s1 only_toplevel=false value=".lib tabrix_corners.lib tt
.include tabrix_ip.spice
.param low_gain=0
.control
ac lin 1 2g 2g
let gain_db = db((v(outp) - v(outn)) / (v(rfp) - v(rfn)))
print gain_db
.endc"}
