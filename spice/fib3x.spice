.include fib3x_ctrl.spice
.include fib3x_nolap.spice
.include fib3x_core.spice
.include fib3x_caps.spice

.subckt fib3x vin vout vss clk en
xctrl clk en rail run vin vss fib3x_ctrl
xnolap clk run za zan zb zbn ona onb g1 g3 g5 g6 d1 d3 d5 d6 ta tan tb tbn vin vss fib3x_nolap
xcore vin vout vss t1 b1 t2 b2 d1 d3 d5 d6 ta tan tb tbn za zan zb zbn ona onb g1 g3 g5 g6 rail fib3x_core
xcaps t1 b1 t2 b2 vout vss fib3x_caps
.ends fib3x
