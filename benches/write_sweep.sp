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
let started = (v(xdut.q)[0] - v(xdut.qb)[0]) gt 0.8*supply
let flipped = v(xdut.q) lt v(xdut.qb)
let margin_mv = 1e3 * started * vecmax(v(bl) * flipped)
if started eq 0
  echo write_sweep: the cell did not start with Q at 1
end
print margin_mv
.endc
.end
