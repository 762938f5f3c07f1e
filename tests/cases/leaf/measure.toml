# Stand-ins for the drawn leaves, with known answers for the measurements of their own
# testbenches (benches/leaf). Each stand-in replaces the leaf's subcircuit and runs at tt.

# bypass comparator: gb rises to vout once vout passes vin by trip
[[case]]
name = "trip_50mv"
bench = "rb_trip"
cell = """
.subckt fib3x_rb vin vout vss ta tan tb tbn y7 y4 g2 g4 g7 za zan zb zbn ona onb gb rst rail
bgb gb vss v = v(vout)*(0.5 + 0.5*tanh(200*(v(vout) - v(vin) - 0.05)))
.ends
"""
expect = {trip_mv = [50.0, 1.5]}

[[case]]
name = "trip_below_vin"
bench = "rb_trip"
cell = """
.subckt fib3x_rb vin vout vss ta tan tb tbn y7 y4 g2 g4 g7 za zan zb zbn ona onb gb rst rail
bgb gb vss v = v(vout)*(0.5 + 0.5*tanh(200*(v(vout) - v(vin) + 0.12)))
.ends
"""
expect = {trip_mv = [-120.0, 1.5]}

# gb falling as vout rises is the wrong sense, so no trip is read
[[case]]
name = "trip_inverted"
bench = "rb_trip"
fails = true
cell = """
.subckt fib3x_rb vin vout vss ta tan tb tbn y7 y4 g2 g4 g7 za zan zb zbn ona onb gb rst rail
bgb gb vss v = v(vout)*(0.5 - 0.5*tanh(200*(v(vout) - v(vin) - 0.05)))
.ends
"""

[[case]]
name = "trip_never"
bench = "rb_trip"
fails = true
cell = """
.subckt fib3x_rb vin vout vss ta tan tb tbn y7 y4 g2 g4 g7 za zan zb zbn ona onb gb rst rail
rgb gb vss 1k
.ends
"""

# s7 as a resistor from vout to t2
[[case]]
name = "ron_400"
bench = "sw_ron"
cell = """
.subckt fib3x_sw vin vout vss t1 b1 t2 b2 g1 g3 g5 g6 g2 g4 g7 gb y4 y7
rs7 vout t2 400
.ends
"""
expect = {s7_ron_ohm = [400.0, 0.5]}

[[case]]
name = "ron_800"
bench = "sw_ron"
cell = """
.subckt fib3x_sw vin vout vss t1 b1 t2 b2 g1 g3 g5 g6 g2 g4 g7 gb y4 y7
rs7 vout t2 800
.ends
"""
expect = {s7_ron_ohm = [800.0, 0.5]}

# no path to t2, so the 1 mA pulls it below ground
[[case]]
name = "ron_open"
bench = "sw_ron"
fails = true
cell = """
.subckt fib3x_sw vin vout vss t1 b1 t2 b2 g1 g3 g5 g6 g2 g4 g7 gb y4 y7
rleak t2 vss 1meg
.ends
"""

# level shifter: q as a known waveform against the testbench's edges, in rising 20.1 ns and
# inb 0.1 ns into each 40 ns period; q falls 2 ns after inb's second edge and rises 1 ns after
# in's second edge
[[case]]
name = "ls_reset_slower"
bench = "ls_delay"
cell = """
.subckt fib3x_ls in inb q qb vdd vss rst
vq q vss pwl(0 3 42.05n 3 42.15n 0 61.05n 0 61.15n 3)
.ends
"""
expect = {delay_ns = [2.0, 0.02]}

[[case]]
name = "ls_set_slower"
bench = "ls_delay"
cell = """
.subckt fib3x_ls in inb q qb vdd vss rst
vq q vss pwl(0 3 41.05n 3 41.15n 0 63.05n 0 63.15n 3)
.ends
"""
expect = {delay_ns = [3.0, 0.02]}

# q rising before in does is no delay
[[case]]
name = "ls_q_early"
bench = "ls_delay"
fails = true
cell = """
.subckt fib3x_ls in inb q qb vdd vss rst
vq q vss pwl(0 3 42.05n 3 42.15n 0 50.05n 0 50.15n 3)
.ends
"""

[[case]]
name = "ls_stuck"
bench = "ls_delay"
fails = true
cell = """
.subckt fib3x_ls in inb q qb vdd vss rst
rq q vss 1k
.ends
"""

# s7 gate: g7 falls 0.5 ns after qa rises and rises 1.5 ns after it falls
[[case]]
name = "g7_off_slower"
bench = "drv_delay"
cell = """
.subckt fib3x_drv vin vout vss t2 d1 d3 d5 d6 g1 g3 g5 g6 qa qb g2 g4 g7
bon n vss v = v(qa) > v(vout)/2 ? v(vout) : 0
ton n vss nd vss z0=50 td=0.5n
rnd nd vss 50
toff n vss fd vss z0=50 td=1.5n
rfd fd vss 50
bg7 g7 vss v = v(vout) - (v(qa) > v(vout)/2 ? v(nd) : v(fd))
.ends
"""
expect = {g7_delay_ns = [1.5, 0.1]}

[[case]]
name = "g7_on_slower"
bench = "drv_delay"
cell = """
.subckt fib3x_drv vin vout vss t2 d1 d3 d5 d6 g1 g3 g5 g6 qa qb g2 g4 g7
bon n vss v = v(qa) > v(vout)/2 ? v(vout) : 0
ton n vss nd vss z0=50 td=2n
rnd nd vss 50
toff n vss fd vss z0=50 td=0.7n
rfd fd vss 50
bg7 g7 vss v = v(vout) - (v(qa) > v(vout)/2 ? v(nd) : v(fd))
.ends
"""
expect = {g7_delay_ns = [2.0, 0.1]}

# g7 following qa is the wrong sense for a pmos switch
[[case]]
name = "g7_not_inverted"
bench = "drv_delay"
fails = true
cell = """
.subckt fib3x_drv vin vout vss t2 d1 d3 d5 d6 g1 g3 g5 g6 qa qb g2 g4 g7
rg7 qa g7 10
.ends
"""
