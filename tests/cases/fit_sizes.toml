# Bitcell sizes for the tests of the sweep plan, in um.
[bitcell.pd]
w = 0.30
l = 0.13

[bitcell.ax]
w = 0.20
l = 0.13

[bitcell.pu]
w = 0.15
l = 0.13
