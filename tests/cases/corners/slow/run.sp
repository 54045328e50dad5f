* run at ss, 1.71 V, 85 C, res high, cap high
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.include /kit/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /kit/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /kit/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /kit/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /kit/sky130A/libs.tech/combined/corners/ss.spice
.include /kit/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.option seed=1 
.temp 85
.param vdd=1.71
.include cells.spice
* a bench written for tests/test_ip_corners.py
vdd vdd 0 {vdd}
.end
