kind = "models"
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
name = "gain"
figure = "ac.gain_min_db"
min = 11
unit = "dB"
about = "Gain, least"

[[spec]]
name = "nf"
figure = "noise.nf_max_db"
max = 4.0
unit = "dB"
about = "Noise figure, most"

[[spec]]
name = "cm_to_dm"
figure = "cmdm.cm_to_dm_db"
max = -30
unit = "dB"
samples = 3
about = "CM to DM, every sample"

[[spec]]
name = "power"
figure = "func.power_mw"
max = 20
unit = "mW"
corners = ["tt"]
reason = "power is held at the typical corner"
about = "Power"

[[spec]]
name = "bias_hold"
figure = "op.change_pct"
min = -10
max = 10
unit = "%"
at = {rdc = [0.3, 1.0]}
about = "Bias hold"

[[spec]]
name = "loop_pm"
figure = "loop.loop_pm_deg"
min = 45
unit = "deg"
at = {rdc = [0.3, 1.0]}
about = "Phase margin"

[[spec]]
name = "settle"
figure = "startup.settle_ns"
max = 800
unit = "ns"
at = {rdc = [0.3, 1.0]}
about = "Settling"
