.include cells.spice

.subckt fib3x vin vout vss clk en
xstage clk vout boost vin vss pair_stage
xkeep en hold vin vss pair_inv
xpark boost vss cparasitic c=10f
.ends fib3x
