* SHERD power switches: break-before-make gaps, entry into retention, clamp drop and wake of the rail

vsup vdd 0 dc {vdd}
vret vret 0 dc {vret}

* SLEEP from the sequencer: active, retention from 5 ns to 405 ns, then the wake
vsleep sleep 0 pwl 0 0 5n 0 5.1n {vdd} 405n {vdd} 405.1n 0

* The array's rail without the cell: its capacitance in the sizing report (0.14 pF at tt), and from 300 ns a sink
* above the array's largest current at VRET (316 nA at ff_hot). The sink starts after the settling, which it
* would otherwise help far more than the array's own current does at the cold corners.
crail vdda 0 0.14p
iarray vdda 0 pwl 0 0 300n 0 301n 0.4u

xdut sleep vdda vret vdd 0 sherd_power
.csparam supply={vdd}
.csparam retention={vret}

.control
let half = supply/2
let high = 0.9*supply
let low = 0.1*supply
let settled = retention+0.005
let awake = supply-0.05
tran 20p 450n 0 0.1n
meas tran slept when v(sleep)=$&half rise=1
meas tran woken when v(sleep)=$&half fall=1
* the header off (HG above 90 % of VDD) before the clamp turns on (CG above 10 %), and the clamp off before the
* header turns on
meas tran header_off when v(xdut.hg)=$&high rise=1
meas tran clamp_on when v(xdut.cg)=$&low rise=1
meas tran clamp_off when v(xdut.cg)=$&low fall=1
meas tran header_on when v(xdut.hg)=$&high fall=1
let gap_ns = 1e9 * min(clamp_on - header_off, header_on - clamp_off)
meas tran rail_settled when v(vdda)=$&settled fall=1 from=5n to=300n
let settle_ns = 1e9 * (rail_settled - slept)
meas tran held find v(vdda) at=400n
let drop_mv = 1e3 * (retention - held)
meas tran rail_up when v(vdda)=$&awake rise=1 td=405n
let wake_rail_ns = 1e9 * (rail_up - woken)
print gap_ns settle_ns drop_mv wake_rail_ns
.endc
.end
