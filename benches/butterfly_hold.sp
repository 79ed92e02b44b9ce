* SHERD bitcell hold butterfly

* hold bias, word line off
vsup vdd 0 dc {vdd}
vwl wl 0 dc 0
vbl bl 0 dc {vdd}
vblb blb 0 dc {vdd}

xdut bl blb wl vdd 0 sherd_bitcell

* Each node is forced through 1 mohm and let go through 1e15 ohm. One cell serves
* both curves, so a mismatch sample gives the butterfly of one real cell.
vforce_q force_q 0 dc 0
vforce_qb force_qb 0 dc 0
rforce_q force_q xdut.q 1m
rforce_qb force_qb xdut.qb 1e15

.csparam supply={vdd}

.control
let step = supply / 1000
dc vforce_q 0 $&supply $&step
set forced_q = $curplot
let qb_of_q = v(xdut.qb)

alter rforce_q = 1e15
alter rforce_qb = 1m
dc vforce_qb 0 $&supply $&step
let q_of_qb = v(xdut.q)
let qb_of_q = {$forced_q}.qb_of_q

set wr_singlescale
set wr_vecnames
wrdata butterfly.dat qb_of_q q_of_qb
.endc
.end
