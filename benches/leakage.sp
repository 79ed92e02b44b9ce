* SHERD bitcell leakage

* hold bias, word line off
vsup vdd 0 dc {vdd}
vwl wl 0 dc 0
vbl bl 0 dc {vdd}
vblb blb 0 dc {vdd}

xdut bl blb wl vdd 0 sherd_bitcell

* stored value, switched between the two operating points by alterparam
.param stored=1
.nodeset v(xdut.q)={vdd*stored} v(xdut.qb)={vdd*(1-stored)}
.csparam supply={vdd}

.control
op
set stored_one = $curplot
let drawn_one = -(i(vsup) + i(vbl) + i(vblb))
let held_one = v(xdut.q) - v(xdut.qb)

alterparam stored=0
reset
op
let drawn_zero = -(i(vsup) + i(vbl) + i(vblb))
let held_zero = v(xdut.q) - v(xdut.qb)
let drawn_one = {$stored_one}.drawn_one
let held_one = {$stored_one}.held_one

* A cell that lost its state is reported with no figure, so the row fails.
let lost = (held_one lt 0.9*supply) + (held_zero gt -0.9*supply)
if lost
  echo leakage: the cell did not hold both states (Q - QB $&held_one V and $&held_zero V)
else
  let cell_na = 1e9 * (drawn_one + drawn_zero + abs(drawn_one - drawn_zero)) / 2
  print cell_na
end
.endc
.end
