# Periodic levels are [time in the 80 ns period, level] steps, "once" adds one-off steps in series.
# With these bottom gates the b1 edges fall at 10, 30, 40 and 70 ns and the b2 edges at 5, 35, 45
# and 65 ns of each period. The window runs from the s1 turn-on at 4010 ns to the one at 5930 ns.
[bottom_gates]
g1 = {levels = [[0, 0], [10, 1], [30, 0]]}
g3 = {levels = [[0, 1], [40, 0], [70, 1]]}
g5 = {levels = [[0, 0], [45, 1], [65, 0]]}
g6 = {levels = [[0, 1], [5, 0], [35, 1]]}

# worst drive at a later edge, sources at vin (s2n), t1 (s2p), t2 (s4) and t2 (s7)
[[case]]
name = "later_edges"
[case.signals]
vin = {dc = 1.0}
t1 = {dc = 2.0}
t2 = {dc = 3.0}
vout = {dc = 2.9}
g2n = {levels = [[0, 1.1], [20, 1.35], [35, 0.2], [55, 0.0]]}
g2p = {levels = [[0, 1.9], [20, 2.5], [35, 1.6], [55, 1.8]]}
g4 = {levels = [[0, 2.95], [8, 2.8], [20, 2.9], [33, 2.7], [38, 3.0], [43, 2.85], [55, 2.75], [68, 2.55], [78, 2.95]]}
g7 = {levels = [[0, 2.95], [20, 2.9], [40, 2.8], [55, 2.65]]}
b1 = {levels = [[0, 1], [10, 0], [40, 1]], once = [[990, -0.7], [995, 0], [1010, 0.8], [1015, 0], [4500, -0.15], [4505, 0], [4525, 0.22], [4530, 0], [5950, -0.5], [5955, 0], [5970, 0.5], [5975, 0]]}
b2 = {levels = [[0, 0], [5, 1], [45, 0]], once = [[2050, -0.6], [2055, 0], [2090, 0.7], [2095, 0], [5000, 0.13], [5005, 0], [5090, -0.2], [5095, 0]]}
[case.expect]
s2n_vgs_at_b1_edge_v = [0.35, 0.002]
s2p_vsg_at_b1_edge_v = [0.4, 0.002]
s4_vsg_at_b1_edge_v = [0.45, 0.002]
s4_vsg_at_b2_edge_v = [0.3, 0.002]
s7_vsg_at_b2_edge_v = [0.35, 0.002]
b1_max_v = [1.22, 0.002]
b1_min_v = [-0.15, 0.002]
b2_max_v = [1.13, 0.002]
b2_min_v = [-0.2, 0.002]
s7_reverse_pc = [0.0, 0.001]
cycles = [24, 0]
load_ua = [0, 0]

# worst drive at an earlier edge, sources at t1 (s2n), vin (s2p), t1 (s4) and vout (s7)
[[case]]
name = "earlier_edges"
[case.signals]
vin = {dc = 1.0}
t1 = {dc = 0.8}
t2 = {dc = 0.5}
vout = {dc = 0.7}
g2n = {levels = [[0, 1.12], [20, 0.92], [35, 0.5], [55, 0.85]]}
g2p = {levels = [[0, 1.2], [20, 0.95], [35, 0.85], [55, 0.58]]}
g4 = {levels = [[0, 0.32], [8, 0.42], [20, 0.7], [33, 0.7], [38, 0.6], [43, 0.5], [55, 0.4], [68, 0.75], [78, 0.32]]}
g7 = {levels = [[0, 0.3], [20, 0.6], [40, 0.45], [55, 0.55]]}
b1 = {levels = [[0, 1], [10, 0], [40, 1]]}
b2 = {levels = [[0, 0], [5, 1], [45, 0]]}
[case.expect]
s2n_vgs_at_b1_edge_v = [0.32, 0.002]
s2p_vsg_at_b1_edge_v = [0.42, 0.002]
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
vin = {dc = 1.0}
t1 = {dc = 2.0}
vout = {dc = 0.0, once = [[50, 3.0]]}
g2n = {dc = 0.0}
g2p = {dc = 3.0}
g4 = {dc = 3.0}
g7 = {dc = 0.0}
b1 = {levels = [[0, 1], [10, 0], [40, 1]]}
b2 = {levels = [[0, 0], [5, 1], [45, 0]]}
[case.expect]
s7_reverse_pc = [10.0, 0.2]
cycles = [24, 0]

[[case]]
name = "stuck_g3"
fails = true
[case.signals]
vin = {dc = 1.0}
t1 = {dc = 2.0}
t2 = {dc = 3.0}
vout = {dc = 2.9}
g3 = {dc = 1.0}
g2n = {dc = 0.0}
g2p = {dc = 3.0}
g4 = {dc = 3.0}
g7 = {dc = 3.0}
b1 = {dc = 0.0}
b2 = {dc = 0.0}

[[case]]
name = "half_rate_g5"
fails = true
[case.signals]
vin = {dc = 1.0}
t1 = {dc = 2.0}
t2 = {dc = 3.0}
vout = {dc = 2.9}
g5 = {period = 160, levels = [[0, 0], [45, 1], [65, 0]]}
g2n = {dc = 0.0}
g2p = {dc = 3.0}
g4 = {dc = 3.0}
g7 = {dc = 3.0}
b1 = {dc = 0.0}
b2 = {dc = 0.0}

[[case]]
name = "pump_stopped"
fails = true
[case.signals]
vin = {dc = 1.0}
t1 = {dc = 2.0}
t2 = {dc = 3.0}
vout = {dc = 2.9}
g1 = {until = 3000, levels = [[0, 0], [10, 1], [30, 0]]}
g3 = {until = 3000, levels = [[0, 1], [40, 0], [70, 1]]}
g5 = {until = 3000, levels = [[0, 0], [45, 1], [65, 0]]}
g6 = {until = 3000, levels = [[0, 1], [5, 0], [35, 1]]}
g2n = {dc = 0.0}
g2p = {dc = 3.0}
g4 = {dc = 3.0}
g7 = {dc = 3.0}
b1 = {dc = 0.0}
b2 = {dc = 0.0}

[[case]]
name = "no_s7"
fails = true
s7 = false
[case.signals]
vin = {dc = 1.0}
t1 = {dc = 2.0}
t2 = {dc = 3.0}
vout = {dc = 2.9}
g2n = {dc = 0.0}
g2p = {dc = 3.0}
g4 = {dc = 3.0}
g7 = {dc = 3.0}
b1 = {dc = 0.0}
b2 = {dc = 0.0}

[[case]]
name = "vin_down"
fails = true
[case.signals]
vin = {dc = 0.0}
t1 = {dc = 2.0}
t2 = {dc = 3.0}
vout = {dc = 2.9}
g2n = {dc = 0.0}
g2p = {dc = 3.0}
g4 = {dc = 3.0}
g7 = {dc = 3.0}
b1 = {dc = 0.0}
b2 = {dc = 0.0}
