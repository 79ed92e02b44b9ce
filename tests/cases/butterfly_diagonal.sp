* SHERD read SNM by rotated axes, beside the read bench at tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include sherd_bitcell.spice
.param vdd=1.2
.temp 27

* the read bench, which writes butterfly.dat
.include butterfly_read.sp

* We sweep c = Q - QB and let each half find its own point on that line, with
* its driven node set from its other node, so no curve is interpolated.
vdiag diag 0 dc 0
xqside bl blb wl vdd 0 sherd_bitcell
bqside xqside.q 0 v = v(diag) + v(xqside.qb)
xqbside bl blb wl vdd 0 sherd_bitcell
bqbside xqbside.qb 0 v = v(xqbside.q) - v(diag)

.control
let low = -supply
dc vdiag $&low $&supply 1m
let gap = v(xqside.q) - v(xqbside.q)

* past the stable points the driven nodes leave the rails
let inside = (v(xqside.q) ge 0) * (v(xqside.q) le supply) * (v(xqbside.qb) ge 0) * (v(xqbside.qb) le supply)
let lobe_low_mv = 1e3 * vecmax(gap * inside)
let lobe_high_mv = 1e3 * vecmax(-gap * inside)
print lobe_low_mv lobe_high_mv
showmod n.xqside.xpd0.nsg13_lv_nmos : level
.endc
.end
