* SHERD row driver: word line inside the WLE window, no stray on another address, hold time at half the rail

vsup vdd 0 dc {vdd}
vdda vdda 0 dc {vdd}
vhalf vhalf 0 dc {vdd/2}

* WLE and the address from the sequencer: WLE high from 5 to 8 ns of each 10 ns cycle, the address
* changing at the start of a cycle; this row is 7, addressed in the first and third cycles.
vwle wle 0 pwl 0 0 5n 0 5.1n {vdd} 8n {vdd} 8.1n 0 15n 0 15.1n {vdd} 18n {vdd} 18.1n 0 25n 0 25.1n {vdd} 28n {vdd} 28.1n 0
va0 a0 0 pwl 0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd}
va1 a1 0 dc {vdd}
va2 a2 0 dc {vdd}

* WLE_N as the input gating makes it, NAND(WLE, not SLEEP) on VDD with SLEEP low: a stand-in of kit devices
vawake awake 0 dc {vdd}
xnand_n0 wle_n wle nand 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xnand_n1 nand awake 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xnand_p0 wle_n wle vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnand_p1 wle_n awake vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* The same row on half the rail, for the hold time of a wake. A word line there rises far slower than in
* the 3 ns window, so it gets a long WLE of its own, and its hold time is taken from a line that is fully up.
vwle_long wle_long 0 pwl 0 0 1n 0 1.1n {vdd} 25n {vdd} 25.1n 0
xlong_n0 wle_n_long wle_long long 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xlong_n1 long awake 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xlong_p0 wle_n_long wle_long vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlong_p1 wle_n_long awake vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

xdut a0 a1 a2 wle_n wl vdda 0 sherd_row_driver
xlow vdd vdd vdd wle_n_long wlhalf vhalf 0 sherd_row_driver
x0 vdda vdda wl vdda 0 sherd_bitcell
x1 vdda vdda wl vdda 0 sherd_bitcell
x2 vdda vdda wl vdda 0 sherd_bitcell
x3 vdda vdda wl vdda 0 sherd_bitcell
x4 vdda vdda wl vdda 0 sherd_bitcell
x5 vdda vdda wl vdda 0 sherd_bitcell
x6 vdda vdda wl vdda 0 sherd_bitcell
x7 vdda vdda wl vdda 0 sherd_bitcell
x8 vhalf vhalf wlhalf vhalf 0 sherd_bitcell
x9 vhalf vhalf wlhalf vhalf 0 sherd_bitcell
x10 vhalf vhalf wlhalf vhalf 0 sherd_bitcell
x11 vhalf vhalf wlhalf vhalf 0 sherd_bitcell
x12 vhalf vhalf wlhalf vhalf 0 sherd_bitcell
x13 vhalf vhalf wlhalf vhalf 0 sherd_bitcell
x14 vhalf vhalf wlhalf vhalf 0 sherd_bitcell
x15 vhalf vhalf wlhalf vhalf 0 sherd_bitcell
.csparam supply={vdd}

.control
let half = supply/2
let high = 0.9*supply
let low = 0.2*supply
let low_half = 0.1*supply
tran 5p 30n 0 20p
meas tran raised when v(wle)=$&half rise=1
meas tran up when v(wl)=$&high rise=1
meas tran lowered when v(wle)=$&half fall=1
meas tran down when v(wl)=$&low fall=1
meas tran lowered_long when v(wle_long)=$&half fall=1
meas tran down_half when v(wlhalf)=$&low_half fall=1
meas tran top_half find v(wlhalf) at=25n
let wl_rise_ns = 1e9 * (up - raised)
let wl_fall_ns = 1e9 * (down - lowered)
let hold_ns = 1e9 * (down_half - lowered_long)
let half_top_pct = 100 * top_half / (supply / 2)

* the word line outside its windows: before the first, the whole second cycle, after the third
meas tran before max v(wl) from=0 to=5n
meas tran other max v(wl) from=9.5n to=20n
meas tran after max v(wl) from=29.5n to=30n
let stray_pct = 100 * max(0, max(before, max(other, after))) / supply
print wl_rise_ns wl_fall_ns hold_ns half_top_pct stray_pct
.endc
.end
