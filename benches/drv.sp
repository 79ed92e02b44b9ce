* SHERD bitcell data-retention voltage

* hold bias with the word line off, stepped down together in the loop below
vsup vdd 0 dc {vdd}
vwl wl 0 dc 0
vbl bl 0 dc {vdd}
vblb blb 0 dc {vdd}

xdut bl blb wl vdd 0 sherd_bitcell

* forcing as in butterfly_hold.sp, so a mismatch sample is one real cell
vforce_q force_q 0 dc 0
vforce_qb force_qb 0 dc 0
rforce_q force_q xdut.q 1m
rforce_qb force_qb xdut.qb 1e15

* The supply steps down from the retention rail (vret) to 20 mV in 5 mV steps, and the hold
* butterfly of each level is appended to drv.dat. benches/drv_post.py calls a lobe open when it
* is at least 1 % of the level's supply, and prints drv_mv, the lowest level at which both lobes
* are open and every higher level is open too. The 1 % is about three times what sherd/snm.py
* resolves at that supply. The sweep step of supply / 500 (0.2 %), its TOUCH (0.01 %) and its
* RISE_SLACK (0.1 %) add up to 0.31 %, which is 0.31 mV at 100 mV and 1.1 mV at 350 mV.
* Below 0.2 V at the cold corners the cell's currents come near the fA range, where the default
* gmin of 1e-12 S carries as much. At ss_cold on the extracted cell it lost the DC solution at
* 180 mV, and gmin of 1e-15 S still moved the figure by two grid steps against 1e-18 S.
.option gmin=1e-18

.csparam top={vret}
.csparam bottom=0.02
.csparam grid=0.005
.csparam points=500

.control
unset appendwrite
set wr_singlescale
set wr_vecnames
let index = 0
let level = top

while level > bottom - grid / 2
  alter vsup dc = $&level
  alter vbl dc = $&level
  alter vblb dc = $&level
  let step = level / points

  * Q forced, QB free
  dc vforce_q 0 $&level $&step
  set forced_q = $curplot
  let qb_of_q = v(xdut.qb)

  * QB forced, Q free
  alter rforce_q = 1e15
  alter rforce_qb = 1m
  dc vforce_qb 0 $&level $&step
  let q_of_qb = v(xdut.q)
  let qb_of_q = {$forced_q}.qb_of_q
  let supply = v(vdd)
  wrdata drv.dat supply qb_of_q q_of_qb

  * The header goes on the first block only, and later levels append to it.
  set appendwrite
  unset wr_vecnames
  alter rforce_q = 1m
  alter rforce_qb = 1e15
  destroy $forced_q
  destroy $curplot

  * The loop variables live in the const plot, and a let run from a dc plot would not update them.
  setplot const
  let index = index + 1
  let level = top - index * grid
end
.endc
.end
