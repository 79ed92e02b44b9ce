* Review case R2-1: first word line after a sleep, with both bitlines left low
* The cell holds Q = 1 at the full supply; BL and BLB sit at {vbl} (a precharge
* that did not finish) while WL is high for 5 ns, then WL falls and the cell settles.
* Run from a folder holding sherd_bitcell.spice and the kit's .spiceinit, with
* PDK=ihp-sg13g2; CORNER and TEMP below are set per run.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include sherd_bitcell.spice
.param vdd=1.2 vbl=0
.temp -40

vsup vdd 0 dc {vdd}
vbl bl 0 dc {vbl}
vblb blb 0 dc {vbl}
vwl wl 0 pwl 0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0
xdut bl blb wl vdd 0 sherd_bitcell
.ic v(xdut.q)={vdd} v(xdut.qb)=0

.control
foreach level 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8
  alterparam vbl=$level
  reset
  tran 10p 40n
  let kept = v(xdut.q)[length(time) - 1] - v(xdut.qb)[length(time) - 1]
  echo vbl $level V: Q - QB after the word line $&kept V
end
.endc
.end
