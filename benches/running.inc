* chip side of the load and no-load testbenches, started in the running state
vin vin 0 {vdd}
.param clk_period=80n
vclk clk_source 0 pulse(0 {vdd} {clk_period/4} 1n 1n {clk_period/2 - 1n} {clk_period})
rclk clk_source clk 1k
ven en_source 0 {vdd}
ren en_source en 1k

* wiring and input load of the chip at clk and en, seen through the 1 kohm sources;
* vclk_pin reads the charge that the clock input draws
cclk_wire clk 0 50f
cen_wire en 0 50f
vclk_pin clk clk_pin 0
xdut vin vout 0 clk_pin en fib3x

* running state in phase b, 20 ns before a rising clk edge
* uic starts every node that is not set here from zero, so the logic, the latches, the gate
* drive and read-back, and the plates of every capacitor unit with its inner node are set
.param vo={3*vdd - vout_drop} vt={2*vdd - 0.3*vout_drop}
.include benches/ctrl_running.ic
.ic v(vout)={vo} v(xdut.t1)={vt} v(xdut.b1)={vdd} v(xdut.t2)={vt} v(xdut.b2)=0
.ic v(xdut.xnolap.clkn)={vdd} v(xdut.xnolap.clkb)=0 v(xdut.xnolap.runn)=0 v(xdut.xnolap.ph)=0 v(xdut.xnolap.phn)={vdd}
.ic v(xdut.xnolap.g1n)={vdd} v(xdut.xnolap.g3n)={vdd} v(xdut.xnolap.g5n)=0 v(xdut.xnolap.g6n)=0
.ic v(xdut.ta)=0 v(xdut.tan)={vdd} v(xdut.tb)={vdd} v(xdut.tbn)=0
.ic v(xdut.xnolap.hi1a)=0 v(xdut.xnolap.hi1an)={vdd} v(xdut.xnolap.hi1b)=0 v(xdut.xnolap.hi1)={vdd}
.ic v(xdut.xnolap.hi2a)={vdd} v(xdut.xnolap.hi2an)=0 v(xdut.xnolap.hi2b)={vdd} v(xdut.xnolap.hi2)=0
.ic v(xdut.d1)=0 v(xdut.d3)=0 v(xdut.d5)={vdd} v(xdut.d6)={vdd}
.ic v(xdut.xcore.xdrv.n1)={vdd} v(xdut.xcore.xdrv.n3)={vdd} v(xdut.xcore.xdrv.n5)=0 v(xdut.xcore.xdrv.n6)=0
.ic v(xdut.g1)=0 v(xdut.g3)=0 v(xdut.g5)={vdd} v(xdut.g6)={vdd}
.ic v(xdut.xcore.qa)=0 v(xdut.xcore.qan)={vo} v(xdut.xcore.qb)={vo} v(xdut.xcore.qbn)=0
.ic v(xdut.xcore.xlsa.sn)={vo} v(xdut.xcore.xlsa.rn)={vo} v(xdut.xcore.xlsb.sn)={vo} v(xdut.xcore.xlsb.rn)={vo}
.ic v(xdut.xcore.xdrv.h7a)={vo} v(xdut.xcore.xdrv.h7b)=0 v(xdut.xcore.g7)={vo} v(xdut.xcore.xdrv.h2a)={vo} v(xdut.xcore.g2)=0
.ic v(xdut.xcore.xdrv.h4a)=0 v(xdut.xcore.xdrv.h4b)={vo} v(xdut.xcore.g4)=0
.ic v(xdut.xcore.y7)=0 v(xdut.xcore.xrb.pa)={vdd} v(xdut.za)={vdd} v(xdut.zan)=0
.ic v(xdut.xcore.y4)={vt} v(xdut.xcore.xrb.pb)=0 v(xdut.zb)=0 v(xdut.zbn)={vdd}
.ic v(xdut.ona)=0 v(xdut.onb)={vdd}
.ic v(xdut.xcore.xrb.n2c)={vo} v(xdut.xcore.xrb.c1)=0 v(xdut.xcore.gb)={vo} v(xdut.xcore.xrb.r)=0 v(xdut.xcore.rst)=0
.ic v(xdut.xcaps.xc1_0.1)={vt} v(xdut.xcaps.xc2_0.1)={vt}
.ic v(xdut.xcaps.xc1_1.1)={vt} v(xdut.xcaps.xc2_1.1)={vt}
.ic v(xdut.xcaps.xc1_2.1)={vt} v(xdut.xcaps.xc2_2.1)={vt}
.ic v(xdut.xcaps.xc1_3.1)={vt} v(xdut.xcaps.xc2_3.1)={vt}
.ic v(xdut.xcaps.xc1_4.1)={vt} v(xdut.xcaps.xc2_4.1)={vt}
.ic v(xdut.xcaps.xc1_5.1)={vt} v(xdut.xcaps.xc2_5.1)={vt}
.ic v(xdut.xcaps.xcout_0.1)={vo} v(xdut.xcaps.xcout_1.1)={vo} v(xdut.xcaps.xcout_2.1)={vo}
.ic v(xdut.xcaps.xcout_3.1)={vo} v(xdut.xcaps.xcout_4.1)={vo} v(xdut.xcaps.xcout_5.1)={vo}
.ic v(xdut.xcaps.xcout_6.1)={vo} v(xdut.xcaps.xcout_7.1)={vo} v(xdut.xcaps.xcout_8.1)={vo}
.ic v(xdut.xcaps.xcout_9.1)={vo} v(xdut.xcaps.xcout_10.1)={vo} v(xdut.xcaps.xcout_11.1)={vo}
.ic v(xdut.xcaps.xcout_12.1)={vo} v(xdut.xcaps.xcout_13.1)={vo} v(xdut.xcaps.xcout_14.1)={vo}
.ic v(xdut.xcaps.xcout_15.1)={vo} v(xdut.xcaps.xcout_16.1)={vo} v(xdut.xcaps.xcout_17.1)={vo}
