# Two corners for the tests, one with a process the kit does not have.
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
process = "xs"
vdd = 1.2
temp = -40
params = {vret = 0.5}
