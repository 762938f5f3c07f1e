* the core as a schematic of its drawn leaves; the wires between leaves keep their estimated loads
.include fib3x_sw.spice
.include fib3x_ls.spice
.include fib3x_drv.spice
.include fib3x_rb.spice

.subckt fib3x_core vin vout vss t1 b1 t2 b2 d1 d3 d5 d6 ta tan tb tbn
+ za zan zb zbn ona onb g1 g3 g5 g6 rail
xsw vin vout vss t1 b1 t2 b2 g1 g3 g5 g6 g2 g4 g7 gb y4 y7 fib3x_sw
xdrv vin vout vss t2 d1 d3 d5 d6 g1 g3 g5 g6 qa qb g2 g4 g7 fib3x_drv

* level shifters, phase a (s2, s7) and phase b (s4)
xlsa ta tan qa qan vout vss rst fib3x_ls
xlsb tb tbn qb qbn vout vss rst fib3x_ls

xrb vin vout vss ta tan tb tbn y7 y4 g2 g4 g7 za zan zb zbn ona onb gb rst rail fib3x_rb

* estimated wire loads of the nets between leaves and out to the capacitors
xwt1 t1 vss cparasitic c=300f
xwt2 t2 vss cparasitic c=300f
xwvo vout vss cparasitic c=200f
xwg7 g7 vss cparasitic c=10f
xwg4 g4 vss cparasitic c=10f
xwg2 g2 vss cparasitic c=10f
xwg1 g1 vss cparasitic c=10f
xwg3 g3 vss cparasitic c=10f
xwg5 g5 vss cparasitic c=10f
xwg6 g6 vss cparasitic c=10f
.ends fib3x_core
