* SHERD bitcell write margin by bitline sweep

* write bias, BL ramps from VDD to 0 over 1 us
vsup vdd 0 dc {vdd}
vwl wl 0 dc {vdd}
vblb blb 0 dc {vdd}
vbl bl 0 pwl 0 {vdd} 10n {vdd} 1010n 0

xdut bl blb wl vdd 0 sherd_bitcell

* Q starts at 1, held only for the operating point (no uic)
.ic v(xdut.q)={vdd} v(xdut.qb)=0
.csparam supply={vdd}

.control
tran 0.1n 1020n 0 0.2n

* The ramp is slow next to the cell, so the first sample past the flip gives the
* static trip point. A cell that never flips, or started at 0, reads 0 mV.
* The start is judged from 5 to 9 ns, not at 0: the first point is the .ic value
* itself. Half the supply leaves room for the read bump on QB.
let early = (time gt 5n) * (time lt 9n)
let held = v(xdut.q) - v(xdut.qb)
let started = vecmin(held * early + supply * (1 - early)) gt 0.5*supply
let flipped = v(xdut.q) lt v(xdut.qb)
let margin_mv = 1e3 * started * vecmax(v(bl) * flipped)
if started eq 0
  echo write_sweep: the cell did not start with Q at 1
end
print margin_mv
.endc
.end
