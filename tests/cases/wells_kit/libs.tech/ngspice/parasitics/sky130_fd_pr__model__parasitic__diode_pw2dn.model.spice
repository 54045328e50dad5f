* Test stand-in for the kit's pw2dn junction: cj 1 fF/um^2, cjsw 0.2 fF/um, square-root grading
.model sky130_fd_pr__model__parasitic__diode_pw2dn d
+ level = 3.0
+ cj = '0.0005*1e-12*sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult'
+ mj = 0.5
+ pb = 1.0
+ cjsw = '2e-010*1e-6*sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult'
+ mjsw = 0.5
+ php = 3.0
