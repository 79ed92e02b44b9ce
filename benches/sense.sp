* SHERD sense: the trip point, reads of a 0 and a 1 from a precharged column, and DOUT held at 0 in sleep

vdda vdda 0 dc {vdd}
vsup vdd 0 dc {vdd}
voff off 0 dc 0

* trip point of the sense inverter, on a copy of the cell fed from a swept bitline
vtrip bltrip 0 dc 0
xtrip bltrip douttrip off vdda vdd 0 sherd_sense

* a copy reading a 0 on its own rail, which is swept up from below VRET as in a wake
vzero blzero 0 dc 0
vrail rail 0 dc {vdd}
xrail blzero doutrail off rail vdd 0 sherd_sense

* 10 ns cycles from the VDD domain: PRE_N low from 0 to 4 ns, a word line high from 5 to 8 ns
vpre pre_n 0 pwl 0 0 4n 0 4.1n {vdd} 10n {vdd} 10.1n 0 14n 0 14.1n {vdd} 20n {vdd} 20.1n 0 24n 0 24.1n {vdd}
vwl0 wl0 0 pwl 0 0 5n 0 5.1n {vdd} 8n {vdd} 8.1n 0
vwl1 wl1 0 pwl 0 0 15n 0 15.1n {vdd} 18n {vdd} 18.1n 0 25n 0 25.1n {vdd} 28n {vdd} 28.1n 0
vsleep sleep 0 pwl 0 0 20n 0 20.1n {vdd}

xdut bl dout sleep vdda vdd 0 sherd_sense
xprecharge bl blb pre_n vdda 0 sherd_precharge
x0 bl blb wl0 vdda 0 sherd_bitcell
x1 bl blb wl1 vdda 0 sherd_bitcell
x2 bl blb off vdda 0 sherd_bitcell
x3 bl blb off vdda 0 sherd_bitcell
x4 bl blb off vdda 0 sherd_bitcell
x5 bl blb off vdda 0 sherd_bitcell
x6 bl blb off vdda 0 sherd_bitcell
x7 bl blb off vdda 0 sherd_bitcell

* row 0 holds a 0 and row 1 a 1; the other rows hold 0, so their access devices leak from BL
.ic v(x0.q)=0 v(x0.qb)={vdd} v(x1.q)={vdd} v(x1.qb)=0
.ic v(x2.q)=0 v(x2.qb)={vdd} v(x3.q)=0 v(x3.qb)={vdd} v(x4.q)=0 v(x4.qb)={vdd}
.ic v(x5.q)=0 v(x5.qb)={vdd} v(x6.q)=0 v(x6.qb)={vdd} v(x7.q)=0 v(x7.qb)={vdd}
.csparam supply={vdd}

.control
let half = supply/2
let step = supply / 1000
dc vtrip 0 $&supply $&step
meas dc trip when v(xtrip.read_n)=v(bltrip) cross=1
let trip_share = trip / supply
set dcplot = $curplot

* the lowest rail from which DOUT of a stored 0 stays below half of VDD
dc vrail 0.3 $&supply 5m
meas dc rail_low when v(doutrail)=$&half fall=last
let low_rail_mv = 1e3 * rail_low
set railplot = $curplot

tran 5p 30n 0 20p
* delay of the read of a 0, from the word line rising to DOUT falling
meas tran opened when v(wl0)=$&half rise=1
meas tran read when v(dout)=$&half fall=1
let sense_ns = 1e9 * (read - opened)
* DOUT where the sequencer samples it, as WLE falls: 0, then 1, then 0 in sleep
meas tran first find v(dout) at=8n
meas tran second find v(dout) at=18n
meas tran third find v(dout) at=28n
let sense_errors = (first gt supply / 2) + (second lt supply / 2) + (third gt supply / 2)
let trip_share = {$dcplot}.trip_share
let low_rail_mv = {$railplot}.low_rail_mv
print trip_share low_rail_mv sense_ns sense_errors
.endc
.end
