# Two corners for the tests of the sweep plan and the fit check.
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {vret = 0.5}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.2
temp = -40
params = {vret = 0.5}
