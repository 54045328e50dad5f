include = "tests/cases/tables.limits.toml"

[[spec]]
name = "nf_stretch"
figure = "noise.nf_max_db"
max = 3.0
unit = "dB"
corners = ["tt"]
stretch = true
reason = "the stretch row is held at the typical corner"
about = "Noise figure"
