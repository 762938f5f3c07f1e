.include fib3x_ctrl.spice
.include fib3x_nolap.spice
.include fib3x_core.spice
.include fib3x_caps.spice

.subckt fib3x vin vout vss clk en ready
xctrl clk en pclk gclk run bypass ready vin vss fib3x_ctrl
xnolap gclk run rb_s2n rb_s2p rb_s7 rb_s4 fb1 fb3 fb5 fb6 s1_on s3_on s5_on s6_on ta tb pclk vin vss fib3x_nolap
xcore vin vout vss t1 b1 t2 b2 s1_on s3_on s5_on s6_on ta tb bypass rb_s2n rb_s2p rb_s7 rb_s4 fb1 fb3 fb5 fb6 fib3x_core
xcaps t1 b1 t2 b2 vout vss fib3x_caps
.ends fib3x
