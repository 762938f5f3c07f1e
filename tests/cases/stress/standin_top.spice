.include standin_cells.spice

.subckt fib3x vin vout vss clk en ready
xinv clk vout vin vss standin_inv
xload vout vss cparasitic c=50f
rready ready vss 100k
.ends fib3x
