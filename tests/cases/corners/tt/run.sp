* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.include /kit/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /kit/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /kit/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /kit/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /kit/sky130A/libs.tech/combined/corners/tt.spice
.include /kit/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.option seed=1 
.temp 27
.param vdd=1.8
.include cells.spice
* a bench written for tests/test_ip_corners.py
vdd vdd 0 {vdd}
.end
