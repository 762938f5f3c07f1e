* chip side of the load and no-load testbenches, started in the running state
vin vin 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 20n 1n 1n 39n 80n)
rclk clk_source clk 1k
ven en_source 0 pwl(0 {vdd})
ren en_source en 1k
xdut vin vout 0 clk en ready fib3x
xready ready_load ready vin 0 sg13g2_inv_1
