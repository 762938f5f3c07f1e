# Periodic levels are [time in the 80 ns period, level] steps, "once" adds one-off steps in
# series, and points are [time_ns, level] joined linearly. Signals named in drop are left out of
# the deck. With the default bottom gates the b1 edges fall at 10, 30, 40 and 70 ns and the b2
# edges at 5, 35, 45 and 65 ns of each period. The run ends at 12000 ns and the window runs from
# the s1 turn-on at 10010 ns to the one at 11930 ns, 24 cycles (k = 125 to 148, each starting at
# 80 k ns). ta falls at 28 ns and za rises 3 ns later, tb falls at 62 ns and zb rises 4 ns later.
[defaults]
g1 = {levels = [[0, 0], [10, 1], [30, 0]]}
g3 = {levels = [[0, 1], [40, 0], [70, 1]]}
g5 = {levels = [[0, 0], [45, 1], [65, 0]]}
g6 = {levels = [[0, 1], [5, 0], [35, 1]]}
ta = {levels = [[0, 0], [12, 1], [28, 0]]}
za = {levels = [[0, 1], [16, 0], [31, 1]]}
tb = {levels = [[0, 0], [48, 1], [62, 0]]}
zb = {levels = [[0, 1], [52, 0], [66, 1]]}
run = {period = 20000, levels = [[0, 0], [1000, 1]]}
rail = {dc = 1.0}
vin = {dc = 1.0}
b1 = {levels = [[0, 1], [10, 0], [40, 1]]}
b2 = {levels = [[0, 0], [5, 1], [45, 0]]}

# worst drive at a later edge, sources at vin (s2), t2 (s4) and t2 (s7), and the slowest off
# reports late in the window: za 10 ns in cycle 145 and 6 ns in cycle 125, zb 9 ns in cycle 148
# and 7 ns in cycle 126
[[case]]
name = "later_edges"
[case.signals]
t1 = {dc = 2.0}
t2 = {dc = 3.0}
vout = {dc = 2.9}
g2 = {levels = [[0, 1.1], [20, 1.35], [35, 0.2], [55, 0.0]]}
g4 = {levels = [[0, 2.95], [8, 2.8], [20, 2.9], [33, 2.7], [38, 3.0], [43, 2.85], [55, 2.75], [68, 2.55], [78, 2.95]]}
g7 = {levels = [[0, 2.95], [20, 2.9], [40, 2.8], [55, 2.65]]}
za = {levels = [[0, 1], [16, 0], [31, 1]], once = [[10031, -1], [10034, 0], [11631, -1], [11638, 0]]}
zb = {levels = [[0, 1], [52, 0], [66, 1]], once = [[10146, -1], [10149, 0], [11906, -1], [11911, 0]]}
b1 = {levels = [[0, 1], [10, 0], [40, 1]], once = [[990, -0.7], [995, 0], [1010, 0.8], [1015, 0], [10500, -0.15], [10505, 0], [10525, 0.22], [10530, 0], [11950, -0.5], [11955, 0], [11970, 0.5], [11975, 0]]}
b2 = {levels = [[0, 0], [5, 1], [45, 0]], once = [[2050, -0.6], [2055, 0], [2090, 0.7], [2095, 0], [11000, 0.13], [11005, 0], [11090, -0.2], [11095, 0]]}
[case.expect]
off_a_max_ns = [10.0, 0.01]
off_a_mean_ns = [3.41667, 0.005]
off_b_max_ns = [9.0, 0.01]
off_b_mean_ns = [4.33333, 0.005]
s2_vgs_at_b1_edge_v = [0.35, 0.002]
s4_vsg_at_b1_edge_v = [0.45, 0.002]
s4_vsg_at_b2_edge_v = [0.3, 0.002]
s7_vsg_at_b2_edge_v = [0.35, 0.002]
b1_max_v = [1.22, 0.002]
b1_min_v = [-0.15, 0.002]
b2_max_v = [1.13, 0.002]
b2_min_v = [-0.2, 0.002]
s7_reverse_pc = [0.0, 0.001]
vout_v = [2.9, 0.0005]
vout_drift_mv = [0.0, 0.01]
cycles = [24, 0]
load_ua = [0, 0]

# worst drive at an earlier edge, sources at t1 (s2), t1 (s4) and vout (s7), and the slowest off
# reports early in the window, the same delays in the other order
[[case]]
name = "earlier_edges"
[case.signals]
t1 = {dc = 0.8}
t2 = {dc = 0.5}
vout = {dc = 2.5}
g2 = {levels = [[0, 1.12], [20, 0.92], [35, 0.5], [55, 0.85]]}
g4 = {levels = [[0, 0.32], [8, 0.42], [20, 0.7], [33, 0.7], [38, 0.6], [43, 0.5], [55, 0.4], [68, 0.75], [78, 0.32]]}
g7 = {levels = [[0, 2.1], [20, 2.4], [40, 2.25], [55, 2.35]]}
za = {levels = [[0, 1], [16, 0], [31, 1]], once = [[10031, -1], [10038, 0], [11631, -1], [11634, 0]]}
zb = {levels = [[0, 1], [52, 0], [66, 1]], once = [[10066, -1], [10071, 0], [11906, -1], [11909, 0]]}
[case.expect]
off_a_max_ns = [10.0, 0.01]
off_a_mean_ns = [3.41667, 0.005]
off_b_max_ns = [9.0, 0.01]
off_b_mean_ns = [4.33333, 0.005]
s2_vgs_at_b1_edge_v = [0.32, 0.002]
s4_vsg_at_b1_edge_v = [0.38, 0.002]
s4_vsg_at_b2_edge_v = [0.48, 0.002]
s7_vsg_at_b2_edge_v = [0.4, 0.002]
b1_max_v = [1.0, 0.002]
b1_min_v = [0.0, 0.002]
b2_max_v = [1.0, 0.002]
b2_min_v = [0.0, 0.002]
cycles = [24, 0]

# s7 held on, t2 sunk 1 mA for 10 ns (reverse) and fed 2 mA for 10 ns (forward) each period,
# with vout ramped after the start because t2 has no source of its own
[[case]]
name = "reverse_charge"
t2_sink_ma = {levels = [[0, 0], [20, 1.0], [30, 0], [50, -2.0], [60, 0]]}
[case.signals]
t1 = {dc = 2.0}
vout = {dc = 0.0, once = [[50, 3.0]]}
g2 = {dc = 0.0}
g4 = {dc = 3.0}
g7 = {dc = 0.0}
[case.expect]
s7_reverse_pc = [10.0, 0.2]
cycles = [24, 0]

# vout still rising at 5 mV/us from 8000 ns, so the window mean is the 10970 ns value and
# the 1920 ns before it average 9.6 mV lower
[[case]]
name = "vout_drift"
[case.signals]
t1 = {dc = 2.0}
t2 = {dc = 3.0}
vout = {points = [[0, 2.88], [8000, 2.88], [12000, 2.9]]}
g2 = {dc = 0.0}
g4 = {dc = 3.0}
g7 = {dc = 3.0}
[case.expect]
vout_v = [2.89485, 0.0001]
vout_drift_mv = [9.6, 0.01]
cycles = [24, 0]

# ta and tb stop low after the last cycle of the window, so neither rises again before the end
[[case]]
name = "requests_end_low"
[case.signals]
t1 = {dc = 2.0}
t2 = {dc = 3.0}
vout = {dc = 2.9}
ta = {until = 11930, levels = [[0, 0], [12, 1], [28, 0]]}
tb = {until = 11930, levels = [[0, 0], [48, 1], [62, 0]]}
g2 = {dc = 0.0}
g4 = {dc = 3.0}
g7 = {dc = 3.0}
[case.expect]
off_a_max_ns = [3.0, 0.01]
off_a_mean_ns = [3.0, 0.01]
off_b_max_ns = [4.0, 0.01]
off_b_mean_ns = [4.0, 0.01]
cycles = [24, 0]

# thresholds at vin/2 from the end of the run: za rises only to 0.6 V and crosses 0.55 V
# 3.417 ns after ta falls through it (3.288 ns at a fixed 0.5 V)
[[case]]
name = "supply_1v1"
[case.signals]
vin = {dc = 1.1}
t1 = {dc = 2.2}
t2 = {dc = 3.3}
vout = {dc = 3.2}
g1 = {levels = [[0, 0], [10, 1.1], [30, 0]]}
g3 = {levels = [[0, 1.1], [40, 0], [70, 1.1]]}
g5 = {levels = [[0, 0], [45, 1.1], [65, 0]]}
g6 = {levels = [[0, 1.1], [5, 0], [35, 1.1]]}
ta = {levels = [[0, 0], [12, 1.1], [28, 0]]}
tb = {levels = [[0, 0], [48, 1.1], [62, 0]]}
za = {levels = [[0, 0.6], [16, 0], [31, 0.6]]}
zb = {levels = [[0, 1.1], [52, 0], [66, 1.1]]}
g2 = {dc = 0.0}
g4 = {dc = 3.3}
g7 = {dc = 3.3}
[case.expect]
off_a_max_ns = [3.4167, 0.01]
off_a_mean_ns = [3.4167, 0.01]
off_b_max_ns = [4.0, 0.01]
cycles = [24, 0]

# inputs that must stop the measurement

# the same ramp five times as steep, 48 mV in 1920 ns, is not settled
[[case]]
name = "vout_settling"
fails = true
[case.signals]
t1 = {dc = 2.0}
t2 = {dc = 3.0}
vout = {points = [[0, 2.8], [8000, 2.8], [12000, 2.9]]}
g2 = {dc = 0.0}
g4 = {dc = 3.0}
g7 = {dc = 3.0}

# the pump cycles with vout left at vin
[[case]]
name = "vout_at_vin"
fails = true
[case.signals]
t1 = {dc = 1.0}
t2 = {dc = 1.0}
vout = {dc = 1.0}
g2 = {dc = 0.0}
g4 = {dc = 1.0}
g7 = {dc = 1.0}

[[case]]
name = "stuck_g3"
fails = true
[case.signals]
t1 = {dc = 2.0}
t2 = {dc = 3.0}
vout = {dc = 2.9}
g3 = {dc = 1.0}
g2 = {dc = 0.0}
g4 = {dc = 3.0}
g7 = {dc = 3.0}

[[case]]
name = "half_rate_g5"
fails = true
[case.signals]
t1 = {dc = 2.0}
t2 = {dc = 3.0}
vout = {dc = 2.9}
g5 = {period = 160, levels = [[0, 0], [45, 1], [65, 0]]}
g2 = {dc = 0.0}
g4 = {dc = 3.0}
g7 = {dc = 3.0}

[[case]]
name = "glitch_on_g6"
fails = true
[case.signals]
t1 = {dc = 2.0}
t2 = {dc = 3.0}
vout = {dc = 2.9}
g6 = {levels = [[0, 1], [5, 0], [35, 1]], once = [[11000, -1], [11003, 0]]}
g2 = {dc = 0.0}
g4 = {dc = 3.0}
g7 = {dc = 3.0}

[[case]]
name = "pump_stopped"
fails = true
[case.signals]
t1 = {dc = 2.0}
t2 = {dc = 3.0}
vout = {dc = 2.9}
g1 = {until = 9000, levels = [[0, 0], [10, 1], [30, 0]]}
g3 = {until = 9000, levels = [[0, 1], [40, 0], [70, 1]]}
g5 = {until = 9000, levels = [[0, 0], [45, 1], [65, 0]]}
g6 = {until = 9000, levels = [[0, 1], [5, 0], [35, 1]]}
g2 = {dc = 0.0}
g4 = {dc = 3.0}
g7 = {dc = 3.0}

[[case]]
name = "za_stuck_high"
fails = true
[case.signals]
t1 = {dc = 2.0}
t2 = {dc = 3.0}
vout = {dc = 2.9}
za = {dc = 1.0}
g2 = {dc = 0.0}
g4 = {dc = 3.0}
g7 = {dc = 3.0}

# zb stays high through cycle 135, so the next rise it finds is after tb has risen again
[[case]]
name = "zb_missed_once"
fails = true
[case.signals]
t1 = {dc = 2.0}
t2 = {dc = 3.0}
vout = {dc = 2.9}
zb = {levels = [[0, 1], [52, 0], [66, 1]], once = [[10852, 1], [10866, 0]]}
g2 = {dc = 0.0}
g4 = {dc = 3.0}
g7 = {dc = 3.0}

[[case]]
name = "tb_stuck_low"
fails = true
[case.signals]
t1 = {dc = 2.0}
t2 = {dc = 3.0}
vout = {dc = 2.9}
tb = {dc = 0.0}
g2 = {dc = 0.0}
g4 = {dc = 3.0}
g7 = {dc = 3.0}

[[case]]
name = "run_before_rail"
fails = true
[case.signals]
t1 = {dc = 2.0}
t2 = {dc = 3.0}
vout = {dc = 2.9}
rail = {period = 20000, levels = [[0, 0], [1500, 1]]}
g2 = {dc = 0.0}
g4 = {dc = 3.0}
g7 = {dc = 3.0}

[[case]]
name = "no_za"
fails = true
drop = ["za"]
[case.signals]
t1 = {dc = 2.0}
t2 = {dc = 3.0}
vout = {dc = 2.9}
g2 = {dc = 0.0}
g4 = {dc = 3.0}
g7 = {dc = 3.0}

[[case]]
name = "no_s7"
fails = true
s7 = false
[case.signals]
t1 = {dc = 2.0}
t2 = {dc = 3.0}
vout = {dc = 2.9}
g2 = {dc = 0.0}
g4 = {dc = 3.0}
g7 = {dc = 3.0}

[[case]]
name = "vin_down"
fails = true
[case.signals]
vin = {dc = 0.0}
t1 = {dc = 2.0}
t2 = {dc = 3.0}
vout = {dc = 2.9}
g2 = {dc = 0.0}
g4 = {dc = 3.0}
g7 = {dc = 3.0}

[[case]]
name = "run_cut_short"
fails = true
stop_ns = 11500
[case.signals]
t1 = {dc = 2.0}
t2 = {dc = 3.0}
vout = {dc = 2.9}
g2 = {dc = 0.0}
g4 = {dc = 3.0}
g7 = {dc = 3.0}
