* SHERD write driver: a 0 and then a 1 written into a bitcell of a precharged column

vdda vdda 0 dc {vdd}
voff off 0 dc 0

* 10 ns cycles from the VDD domain: PRE_N low from 0 to 4 ns, WRITE and the word line high from 5 to 8 ns
vpre pre_n 0 pwl 0 0 4n 0 4.1n {vdd} 10n {vdd} 10.1n 0 14n 0 14.1n {vdd}
vwrite write 0 pwl 0 0 5n 0 5.1n {vdd} 8n {vdd} 8.1n 0 15n 0 15.1n {vdd} 18n {vdd} 18.1n 0
vwl wl 0 pwl 0 0 5n 0 5.1n {vdd} 8n {vdd} 8.1n 0 15n 0 15.1n {vdd} 18n {vdd} 18.1n 0
vdin din 0 pwl 0 0 10n 0 10.1n {vdd}

xdut bl blb din write vdda 0 sherd_write_driver
xprecharge bl blb pre_n vdda 0 sherd_precharge
x0 bl blb wl vdda 0 sherd_bitcell
x1 bl blb off vdda 0 sherd_bitcell
x2 bl blb off vdda 0 sherd_bitcell
x3 bl blb off vdda 0 sherd_bitcell
x4 bl blb off vdda 0 sherd_bitcell
x5 bl blb off vdda 0 sherd_bitcell
x6 bl blb off vdda 0 sherd_bitcell
x7 bl blb off vdda 0 sherd_bitcell

* The written cell starts at 1; the cells beside it hold a checkerboard that no write may touch.
.ic v(x0.q)={vdd} v(x0.qb)=0 v(x1.q)=0 v(x1.qb)={vdd} v(x2.q)={vdd} v(x2.qb)=0 v(x3.q)=0 v(x3.qb)={vdd}
.ic v(x4.q)={vdd} v(x4.qb)=0 v(x5.q)=0 v(x5.qb)={vdd} v(x6.q)={vdd} v(x6.qb)=0 v(x7.q)=0 v(x7.qb)={vdd}
.csparam supply={vdd}

.control
let half = supply/2
tran 5p 20n 0 20p

* flip: from WRITE rising to Q crossing QB, worse of the two writes
meas tran start0 when v(write)=$&half rise=1
meas tran start1 when v(write)=$&half rise=2
meas tran flip0 when v(x0.q)=v(x0.qb) cross=1
meas tran flip1 when v(x0.q)=v(x0.qb) cross=2
let flip_ns = 1e9 * max(flip0 - start0, flip1 - start1)

* from WRITE rising to the written bitline below 200 mV, the write-margin limit, worse of the two writes
meas tran reach0 when v(bl)=0.2 fall=1
meas tran reach1 when v(blb)=0.2 fall=1
let reach_ns = 1e9 * max(reach0 - start0, reach1 - start1)

* wrong bits at the end of each cycle: the written cell and the seven held cells
meas tran q0_first find v(x0.q) at=9.5n
meas tran qb0_first find v(x0.qb) at=9.5n
let errors = (q0_first gt qb0_first)
* after the second write the written cell holds 1, and the held cells alternate from x1 = 0
let wanted = 1
foreach cell x0 x1 x2 x3 x4 x5 x6 x7
  meas tran q_end find v({$cell}.q) at=19.5n
  meas tran qb_end find v({$cell}.qb) at=19.5n
  let errors = errors + ((q_end gt qb_end) ne wanted)
  let wanted = 1 - wanted
end
print flip_ns reach_ns errors
.endc
.end
