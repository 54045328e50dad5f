# Two corners for tests/test_ip_corners.py, written for the test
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
res = "high"
cap = "high"
