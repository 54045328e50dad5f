* Stand-in corners: tt at 290 K, where a passive network's noise factor follows from its resistance
.lib tt
.temp 16.85
.param vdd=1.8
.endl tt
