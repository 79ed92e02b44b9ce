# The bitcell rows at tt with a figure the cell model lacks.
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {vret = 0.5}

[[spec]]
name = "read_snm"
figure = "butterfly_read.snm_mv"
cell = "sherd_bitcell"
min = 100
unit = "mV"

[[spec]]
name = "write_margin"
figure = "write_sweep.trip_mv"
cell = "sherd_bitcell"
min = 200
unit = "mV"

[[spec]]
name = "hold_snm"
figure = "butterfly_hold.snm_mv"
cell = "sherd_bitcell"
at = {vdd = 0.5}
min = 50
unit = "mV"

[[spec]]
name = "hold_snm_mc"
figure = "butterfly_hold.snm_mv"
cell = "sherd_bitcell"
at = {vdd = 0.5}
samples = 40
statistic = "3sigma"
min = 20
unit = "mV"

[[spec]]
name = "cell_leakage"
figure = "leakage.cell_na"
cell = "sherd_bitcell"
at = {vdd = 0.5}
corners = ["tt"]
reason = "leakage at the typical corner only"
max = 1
unit = "nA"

[[spec]]
name = "ncurve_svnm"
figure = "ncurve.svnm_mv"
cell = "sherd_bitcell"
unit = "mV"
stretch = true
