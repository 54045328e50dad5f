v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist tabrix winding=@winding rdc=@rdc"
template="name=x1 winding=1 rdc=1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=rfp dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=rfn dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=outp dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=outn dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=ibias dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=low_gain dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=power_down dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {@name} -75 -130 0 0 0.25 0.25 {}
T {tabrix} -30 -10 0 0 0.35 0.35 {}
T {winding=@winding rdc=@rdc} -75 110 0 0 0.2 0.2 {}
T {rfp} -75 -67 0 0 0.15 0.15 {}
T {rfn} -75 -47 0 0 0.15 0.15 {}
T {outp} 75 -67 0 1 0.15 0.15 {}
T {outn} 75 -47 0 1 0.15 0.15 {}
T {ibias} -75 13 0 0 0.15 0.15 {}
T {low_gain} -75 33 0 0 0.15 0.15 {}
T {power_down} -75 53 0 0 0.15 0.15 {}
T {vdd} 5 -97 0 0 0.15 0.15 {}
T {vss} 5 85 0 0 0.15 0.15 {}
