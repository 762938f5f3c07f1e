* chip side of the load and no-load testbenches, started in the running state
vin vin 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 20n 1n 1n 39n 80n)
rclk clk_source clk 1k
ven en_source 0 pwl(0 {vdd})
ren en_source en 1k

* wiring and input load of the chip at clk and en, seen through the 1 kohm sources
cclk_wire clk 0 50f
cen_wire en 0 50f
xdut vin vout 0 clk en ready fib3x
xready ready_load ready vin 0 sg13g2_inv_1

* running state, in phase a just before a rising clk edge
* the logic is past the bypass release, the switch gates hold their phase-a levels, and the
* capacitors carry their running charge, cap_cmim's inner node included since uic starts every
* node that is not set here from zero
.include benches/ctrl_running.ic
.ic v(vout)={vout_ratio*vdd} v(xdut.t1)={vdd} v(xdut.b1)=0 v(xdut.t2)={vout_ratio*vdd} v(xdut.b2)={vdd}
.ic v(xdut.xcore.g1)={vdd} v(xdut.xcore.g3)={vdd} v(xdut.xcore.g5)=0 v(xdut.xcore.g6)=0
.ic v(xdut.xcore.g2n)=0 v(xdut.xcore.g2p)={vout_ratio*vdd} v(xdut.xcore.g4)={vout_ratio*vdd}
.ic v(xdut.xcore.g7)={vout_ratio*vdd} v(xdut.xcore.gb)={vout_ratio*vdd}
.ic v(xdut.xcaps.xc1_0.1)={vdd} v(xdut.xcaps.xc2_0.1)={vout_ratio*vdd}
.ic v(xdut.xcaps.xc1_1.1)={vdd} v(xdut.xcaps.xc2_1.1)={vout_ratio*vdd}
.ic v(xdut.xcaps.xc1_2.1)={vdd} v(xdut.xcaps.xc2_2.1)={vout_ratio*vdd}
.ic v(xdut.xcaps.xc1_3.1)={vdd} v(xdut.xcaps.xc2_3.1)={vout_ratio*vdd}
.ic v(xdut.xcaps.xc1_4.1)={vdd} v(xdut.xcaps.xc2_4.1)={vout_ratio*vdd}
.ic v(xdut.xcaps.xc1_5.1)={vdd} v(xdut.xcaps.xc2_5.1)={vout_ratio*vdd}
.ic v(xdut.xcaps.xcout_0.1)={vout_ratio*vdd} v(xdut.xcaps.xcout_1.1)={vout_ratio*vdd} v(xdut.xcaps.xcout_2.1)={vout_ratio*vdd}
.ic v(xdut.xcaps.xcout_3.1)={vout_ratio*vdd} v(xdut.xcaps.xcout_4.1)={vout_ratio*vdd} v(xdut.xcaps.xcout_5.1)={vout_ratio*vdd}
.ic v(xdut.xcaps.xcout_6.1)={vout_ratio*vdd} v(xdut.xcaps.xcout_7.1)={vout_ratio*vdd} v(xdut.xcaps.xcout_8.1)={vout_ratio*vdd}
.ic v(xdut.xcaps.xcout_9.1)={vout_ratio*vdd} v(xdut.xcaps.xcout_10.1)={vout_ratio*vdd} v(xdut.xcaps.xcout_11.1)={vout_ratio*vdd}
.ic v(xdut.xcaps.xcout_12.1)={vout_ratio*vdd} v(xdut.xcaps.xcout_13.1)={vout_ratio*vdd} v(xdut.xcaps.xcout_14.1)={vout_ratio*vdd}
.ic v(xdut.xcaps.xcout_15.1)={vout_ratio*vdd} v(xdut.xcaps.xcout_16.1)={vout_ratio*vdd} v(xdut.xcaps.xcout_17.1)={vout_ratio*vdd}
