* SHERD precharge: bitline restore in the precharge phase

vdda vdda 0 dc {vdd}
vwl wl 0 dc 0

* PRE_N comes from the VDD domain: off until 1 ns, then the 4 ns precharge phase
vpre pre_n 0 pwl 0 {vdd} 1n {vdd} 1.1n 0 5n 0 5.1n {vdd}

xdut bl blb pre_n vdda 0 sherd_precharge
x0 bl blb wl vdda 0 sherd_bitcell
x1 bl blb wl vdda 0 sherd_bitcell
x2 bl blb wl vdda 0 sherd_bitcell
x3 bl blb wl vdda 0 sherd_bitcell
x4 bl blb wl vdda 0 sherd_bitcell
x5 bl blb wl vdda 0 sherd_bitcell
x6 bl blb wl vdda 0 sherd_bitcell
x7 bl blb wl vdda 0 sherd_bitcell

* BL fully discharged by a read of a 0, BLB still high
.ic v(bl)=0 v(blb)={vdd}
.csparam supply={vdd}

.control
let half = supply/2
let near = supply-0.02
tran 5p 6n 0 20p
meas tran opened when v(pre_n)=$&half fall=1
meas tran restored when v(bl)=$&near rise=1
let restore_ns = 1e9 * (restored - opened)
meas tran bl_end find v(bl) at=5n
meas tran blb_end find v(blb) at=5n
let equal_mv = 1e3 * abs(bl_end - blb_end)
print restore_ns equal_mv
.endc
.end
