* SHERD 8x8 macro: writes, retention, wake and read-back, twice, driven by the sequencer through d_cosim

vsup vdd 0 dc {vdd}
vret vret 0 dc {vret}

* The sequencer's clock (1 ns, rising at 0.5 ns and every ns after) and its reset, bench elements
vclk clk 0 pulse(0 {vdd} 0.5n 20p 20p 0.48n 1n)
vrst rst_n 0 pwl 0 0 2.2n 0 2.24n {vdd}
aclock [clk rst_n] [dclk drst] to_sequencer
.model to_sequencer adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd})

* rtl/sherd_sequencer.v, built by vlnggen below; buses run from their top bit
asequencer [dclk drst] [dsleep da2 da1 da0 dpch dwle dwe dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dsample dinverse dpass1 dpass0 dexp7 dexp6 dexp5 dexp4 dexp3 dexp2 dexp1 dexp0 ddone] sequencer
.model sequencer d_cosim simulation="./sherd_sequencer.so"
* Before reset the sequencer's outputs are unknown; the bridges then give 0, the idle level of every input.
adrive [dsleep da2 da1 da0 dpch dwle dwe dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] [sleep addr2 addr1 addr0 pch_n wle we din7 din6 din5 din4 din3 din2 din1 din0] to_macro
.model to_macro dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p)

xmacro vdd vret 0 sleep addr0 addr1 addr2 pch_n wle we din0 din1 din2 din3 din4 din5 din6 din7 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 sherd_sram8x8
cdout0 dout0 0 5f
cdout1 dout1 0 5f
cdout2 dout2 0 5f
cdout3 dout3 0 5f
cdout4 dout4 0 5f
cdout5 dout5 0 5f
cdout6 dout6 0 5f
cdout7 dout7 0 5f

* Every cell starts holding the inverse of the checkerboard, held by the operating point, so that the first
* writes flip them all; cells left free start near their metastable point and draw current through the header.
.ic v(xmacro.xcell0_0.q)=0 v(xmacro.xcell0_0.qb)={vdd} v(xmacro.xcell0_1.q)={vdd} v(xmacro.xcell0_1.qb)=0 v(xmacro.xcell0_2.q)=0 v(xmacro.xcell0_2.qb)={vdd} v(xmacro.xcell0_3.q)={vdd} v(xmacro.xcell0_3.qb)=0 v(xmacro.xcell0_4.q)=0 v(xmacro.xcell0_4.qb)={vdd} v(xmacro.xcell0_5.q)={vdd} v(xmacro.xcell0_5.qb)=0 v(xmacro.xcell0_6.q)=0 v(xmacro.xcell0_6.qb)={vdd} v(xmacro.xcell0_7.q)={vdd} v(xmacro.xcell0_7.qb)=0
.ic v(xmacro.xcell1_0.q)={vdd} v(xmacro.xcell1_0.qb)=0 v(xmacro.xcell1_1.q)=0 v(xmacro.xcell1_1.qb)={vdd} v(xmacro.xcell1_2.q)={vdd} v(xmacro.xcell1_2.qb)=0 v(xmacro.xcell1_3.q)=0 v(xmacro.xcell1_3.qb)={vdd} v(xmacro.xcell1_4.q)={vdd} v(xmacro.xcell1_4.qb)=0 v(xmacro.xcell1_5.q)=0 v(xmacro.xcell1_5.qb)={vdd} v(xmacro.xcell1_6.q)={vdd} v(xmacro.xcell1_6.qb)=0 v(xmacro.xcell1_7.q)=0 v(xmacro.xcell1_7.qb)={vdd}
.ic v(xmacro.xcell2_0.q)=0 v(xmacro.xcell2_0.qb)={vdd} v(xmacro.xcell2_1.q)={vdd} v(xmacro.xcell2_1.qb)=0 v(xmacro.xcell2_2.q)=0 v(xmacro.xcell2_2.qb)={vdd} v(xmacro.xcell2_3.q)={vdd} v(xmacro.xcell2_3.qb)=0 v(xmacro.xcell2_4.q)=0 v(xmacro.xcell2_4.qb)={vdd} v(xmacro.xcell2_5.q)={vdd} v(xmacro.xcell2_5.qb)=0 v(xmacro.xcell2_6.q)=0 v(xmacro.xcell2_6.qb)={vdd} v(xmacro.xcell2_7.q)={vdd} v(xmacro.xcell2_7.qb)=0
.ic v(xmacro.xcell3_0.q)={vdd} v(xmacro.xcell3_0.qb)=0 v(xmacro.xcell3_1.q)=0 v(xmacro.xcell3_1.qb)={vdd} v(xmacro.xcell3_2.q)={vdd} v(xmacro.xcell3_2.qb)=0 v(xmacro.xcell3_3.q)=0 v(xmacro.xcell3_3.qb)={vdd} v(xmacro.xcell3_4.q)={vdd} v(xmacro.xcell3_4.qb)=0 v(xmacro.xcell3_5.q)=0 v(xmacro.xcell3_5.qb)={vdd} v(xmacro.xcell3_6.q)={vdd} v(xmacro.xcell3_6.qb)=0 v(xmacro.xcell3_7.q)=0 v(xmacro.xcell3_7.qb)={vdd}
.ic v(xmacro.xcell4_0.q)=0 v(xmacro.xcell4_0.qb)={vdd} v(xmacro.xcell4_1.q)={vdd} v(xmacro.xcell4_1.qb)=0 v(xmacro.xcell4_2.q)=0 v(xmacro.xcell4_2.qb)={vdd} v(xmacro.xcell4_3.q)={vdd} v(xmacro.xcell4_3.qb)=0 v(xmacro.xcell4_4.q)=0 v(xmacro.xcell4_4.qb)={vdd} v(xmacro.xcell4_5.q)={vdd} v(xmacro.xcell4_5.qb)=0 v(xmacro.xcell4_6.q)=0 v(xmacro.xcell4_6.qb)={vdd} v(xmacro.xcell4_7.q)={vdd} v(xmacro.xcell4_7.qb)=0
.ic v(xmacro.xcell5_0.q)={vdd} v(xmacro.xcell5_0.qb)=0 v(xmacro.xcell5_1.q)=0 v(xmacro.xcell5_1.qb)={vdd} v(xmacro.xcell5_2.q)={vdd} v(xmacro.xcell5_2.qb)=0 v(xmacro.xcell5_3.q)=0 v(xmacro.xcell5_3.qb)={vdd} v(xmacro.xcell5_4.q)={vdd} v(xmacro.xcell5_4.qb)=0 v(xmacro.xcell5_5.q)=0 v(xmacro.xcell5_5.qb)={vdd} v(xmacro.xcell5_6.q)={vdd} v(xmacro.xcell5_6.qb)=0 v(xmacro.xcell5_7.q)=0 v(xmacro.xcell5_7.qb)={vdd}
.ic v(xmacro.xcell6_0.q)=0 v(xmacro.xcell6_0.qb)={vdd} v(xmacro.xcell6_1.q)={vdd} v(xmacro.xcell6_1.qb)=0 v(xmacro.xcell6_2.q)=0 v(xmacro.xcell6_2.qb)={vdd} v(xmacro.xcell6_3.q)={vdd} v(xmacro.xcell6_3.qb)=0 v(xmacro.xcell6_4.q)=0 v(xmacro.xcell6_4.qb)={vdd} v(xmacro.xcell6_5.q)={vdd} v(xmacro.xcell6_5.qb)=0 v(xmacro.xcell6_6.q)=0 v(xmacro.xcell6_6.qb)={vdd} v(xmacro.xcell6_7.q)={vdd} v(xmacro.xcell6_7.qb)=0
.ic v(xmacro.xcell7_0.q)={vdd} v(xmacro.xcell7_0.qb)=0 v(xmacro.xcell7_1.q)=0 v(xmacro.xcell7_1.qb)={vdd} v(xmacro.xcell7_2.q)={vdd} v(xmacro.xcell7_2.qb)=0 v(xmacro.xcell7_3.q)=0 v(xmacro.xcell7_3.qb)={vdd} v(xmacro.xcell7_4.q)={vdd} v(xmacro.xcell7_4.qb)=0 v(xmacro.xcell7_5.q)=0 v(xmacro.xcell7_5.qb)={vdd} v(xmacro.xcell7_6.q)={vdd} v(xmacro.xcell7_6.qb)=0 v(xmacro.xcell7_7.q)=0 v(xmacro.xcell7_7.qb)={vdd}

.control
shell ngspice vlnggen $ROOT/rtl/sherd_sequencer.v
* gear, because the trapezoidal rule rings on the rail's capacitance (design review R3-2)
option method=gear
tran 50p 1200n 0 1n
let vret_a = -i(vret)
let vdd_a = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(sleep) v(wle) v(addr0) v(addr1) v(addr2) v(xmacro.vdda) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7) v(xmacro.bl0) v(xmacro.bl1) v(xmacro.bl2) v(xmacro.bl3) v(xmacro.bl4) v(xmacro.bl5) v(xmacro.bl6) v(xmacro.bl7) v(xmacro.blb0) v(xmacro.blb1) v(xmacro.blb2) v(xmacro.blb3) v(xmacro.blb4) v(xmacro.blb5) v(xmacro.blb6) v(xmacro.blb7) vret_a vdd_a
.endc
.end
