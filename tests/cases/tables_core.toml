kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.71
temp = 85

[[corner]]
name = "fast"
process = "ff"
vdd = 1.89
temp = -40

[[spec]]
name = "core_nf"
figure = "core_noise.nf_max_db"
max = 4.0
unit = "dB"
cell = "core"
about = "Core NF | drawn"
