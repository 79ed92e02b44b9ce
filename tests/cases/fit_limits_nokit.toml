# Two corners for the tests, on a kit that does not exist.
kind = "analog"
kit = "nokit"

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
