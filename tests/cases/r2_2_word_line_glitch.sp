* Review case R2-2: a short word line pulse on another row while the bitlines
* still carry a write at full swing (BL = 0, BLB = VDD). The cell holds Q = 1;
* the shortest pulse that flips it bounds the glitch that the hold rule must keep out.
* Run from a folder holding sherd_bitcell.spice and the kit's .spiceinit, with
* PDK=ihp-sg13g2; the corner and temperature below are set per run.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.include sherd_bitcell.spice
.param vdd=1.2 width=100p
.temp 125

vsup vdd 0 dc {vdd}
vbl bl 0 dc 0
vblb blb 0 dc {vdd}
vwl wl 0 pwl 0 0 1n 0 {1n + 20p} {vdd} {1n + 20p + width} {vdd} {1n + 40p + width} 0
xdut bl blb wl vdd 0 sherd_bitcell
.ic v(xdut.q)={vdd} v(xdut.qb)=0

.control
foreach pulse 20p 40p 60p 80p 100p 150p 200p 300p
  alterparam width=$pulse
  reset
  tran 2p 6n
  let kept = v(xdut.q)[length(time) - 1] - v(xdut.qb)[length(time) - 1]
  echo pulse $pulse: Q - QB after the word line $&kept V
end
.endc
.end
