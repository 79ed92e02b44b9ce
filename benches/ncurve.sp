* SHERD bitcell read N-curve

* read bias
vsup vdd 0 dc {vdd}
vwl wl 0 dc {vdd}
vbl bl 0 dc {vdd}
vblb blb 0 dc {vdd}

xdut bl blb wl vdd 0 sherd_bitcell

* Q is forced through 1 mohm, as in the butterfly benches, and QB is free.
vforce_q force_q 0 dc 0
rforce_q force_q xdut.q 1m

.csparam supply={vdd}

.control
let step = supply / 2000
dc vforce_q 0 $&supply $&step

* A source's current flows into its positive node, so we negate it to get the
* current into Q.
let vq = v(xdut.q)
let iq = -i(vforce_q)
setscale vq
set wr_singlescale
set wr_vecnames
wrdata ncurve.dat iq
.endc
.end
