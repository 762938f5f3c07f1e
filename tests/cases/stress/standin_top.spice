.include standin_cells.spice

.subckt fib3x vin vout vss clk en
xinv clk vout vin vss standin_inv
xload vout vss cparasitic c=50f
.ends fib3x
