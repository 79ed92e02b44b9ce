# Bitcell sizes for the cell model tests, in um.
[bitcell.pd]
w = 0.2
l = 0.13

[bitcell.ax]
w = 0.2
l = 0.13

[bitcell.pu]
w = 0.15
l = 0.13
