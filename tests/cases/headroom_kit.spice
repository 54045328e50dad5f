* Stand-in for the kit header: level-1 transistors and plain passives behind the kit's names.
* With gate tied to drain, V_DS - V_DSsat equals the threshold, so each device's margin is its vto.

.param vdd=1.8
.temp 27

.model nlevel1 nmos level=1 vto=0.5 kp=100u
.model nlvt nmos level=1 vto=0.3 kp=100u
.model plevel1 pmos level=1 vto=-0.8 kp=50u

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
msky130_fd_pr__nfet_01v8 d g s b nlevel1 w={w*1e-6} l={l*1e-6}
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1
msky130_fd_pr__nfet_01v8_lvt d g s b nlvt w={w*1e-6} l={l*1e-6}
.ends sky130_fd_pr__nfet_01v8_lvt

.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1
msky130_fd_pr__pfet_01v8 d g s b plevel1 w={w*1e-6} l={l*1e-6}
.ends sky130_fd_pr__pfet_01v8

.subckt sky130_fd_pr__res_generic_po r1 r2 w=1 l=1
r r1 r2 {48*l/w}
.ends sky130_fd_pr__res_generic_po

.subckt sky130_fd_pr__diode_pw2nd_05v5 a c area=1 perim=1
c a c 50f
.ends sky130_fd_pr__diode_pw2nd_05v5
