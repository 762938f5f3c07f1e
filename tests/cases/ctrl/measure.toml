# Known signals for the measurements of the fib3x_ctrl block decks, on a 1 V supply. A stepped
# signal is its level at 0 followed by [time_ns, level] steps with 1 ns edges centred on the
# given time, a signal with points is joined linearly, and a clock gives the times of its
# rising and falling crossings. Each case starts from the signals of its deck, and signals left
# out or dropped do not exist in the deck.
#
# clk crosses 0.5 V rising at 20.5 ns + k 80 ns and falling 40 ns later, so run is sampled at
# 40.5 ns + k 40 ns. In the sequence en rises at 357 ns, falls at 1093 ns and rises at 1429 ns,
# and the rail falls at 2171 ns and rises at 2553 ns. The second rising clk edges after the
# enables are at 500.5, 1540.5 and 2660.5 ns.

[signals.ctrl]
vin = 1
clk = {period = 80, rise = 20.5, fall = 60.5}
en = [0, [357, 1], [1093, 0], [1429, 1]]
rail = [1, [2171, 0], [2553, 1]]
"xdut.run" = [0, [500.9, 1], [1093.6, 0], [1540.9, 1], [2171.7, 0], [2660.9, 1]]

[signals.ctrl_running]
vin = 1
clk = {period = 80, rise = 20.5, fall = 60.5}
"xdut.run" = 1
"xdut.xctrl.enable_meta" = 1
"xdut.xctrl.enable_sync" = 1
"xdut.xctrl.xenable_meta.net2" = 0
"xdut.xctrl.xenable_meta.net4" = 1
"xdut.xctrl.xenable_meta.net5" = 1
"xdut.xctrl.xenable_meta.net6" = 0
"xdut.xctrl.xenable_sync.net2" = 0
"xdut.xctrl.xenable_sync.net4" = 1
"xdut.xctrl.xenable_sync.net5" = 1
"xdut.xctrl.xenable_sync.net6" = 0

# sequence

[[case]]
name = "sequence_nominal"
deck = "benches/blocks/ctrl.sp"
stop_ns = 3000
[case.expect]
enable_delay_ns = [143.9, 0.05]
enable_edges = [2, 0]
disable_delay_ns = [0.6, 0.05]
disable_edges = [0, 0]
rail_drop_delay_ns = [0.7, 0.05]
rail_drop_edges = [0, 0]
rail_back_delay_ns = [107.9, 0.05]
rail_back_edges = [2, 0]
wrong_levels = [0, 0]

# run rises on the first edge, so the samples at 440.5 and 480.5 ns are wrong
[[case]]
name = "sequence_enable_first_edge"
deck = "benches/blocks/ctrl.sp"
stop_ns = 3000
[case.signals]
"xdut.run" = [0, [420.9, 1], [1093.6, 0], [1540.9, 1], [2171.7, 0], [2660.9, 1]]
[case.expect]
enable_delay_ns = [63.9, 0.05]
enable_edges = [1, 0]
disable_delay_ns = [0.6, 0.05]
disable_edges = [0, 0]
rail_drop_delay_ns = [0.7, 0.05]
rail_drop_edges = [0, 0]
rail_back_delay_ns = [107.9, 0.05]
rail_back_edges = [2, 0]
wrong_levels = [2, 0]

# run rises on the third edge, so the samples at 520.5 and 560.5 ns are wrong
[[case]]
name = "sequence_enable_third_edge"
deck = "benches/blocks/ctrl.sp"
stop_ns = 3000
[case.signals]
"xdut.run" = [0, [580.9, 1], [1093.6, 0], [1540.9, 1], [2171.7, 0], [2660.9, 1]]
[case.expect]
enable_delay_ns = [223.9, 0.05]
enable_edges = [3, 0]
disable_delay_ns = [0.6, 0.05]
disable_edges = [0, 0]
rail_drop_delay_ns = [0.7, 0.05]
rail_drop_edges = [0, 0]
rail_back_delay_ns = [107.9, 0.05]
rail_back_edges = [2, 0]
wrong_levels = [2, 0]

# run falls only on the next rising clk edge after en, so the sample at 1120.5 ns is wrong
[[case]]
name = "sequence_disable_waits_for_edge"
deck = "benches/blocks/ctrl.sp"
stop_ns = 3000
[case.signals]
"xdut.run" = [0, [500.9, 1], [1140.9, 0], [1540.9, 1], [2171.7, 0], [2660.9, 1]]
[case.expect]
enable_delay_ns = [143.9, 0.05]
enable_edges = [2, 0]
disable_delay_ns = [47.9, 0.05]
disable_edges = [1, 0]
rail_drop_delay_ns = [0.7, 0.05]
rail_drop_edges = [0, 0]
rail_back_delay_ns = [107.9, 0.05]
rail_back_edges = [2, 0]
wrong_levels = [1, 0]

# run falls on the rising clk edge 9.5 ns after the rail, before any sample sees it
[[case]]
name = "sequence_rail_drop_waits_for_edge"
deck = "benches/blocks/ctrl.sp"
stop_ns = 3000
[case.signals]
"xdut.run" = [0, [500.9, 1], [1093.6, 0], [1540.9, 1], [2180.9, 0], [2660.9, 1]]
[case.expect]
enable_delay_ns = [143.9, 0.05]
enable_edges = [2, 0]
disable_delay_ns = [0.6, 0.05]
disable_edges = [0, 0]
rail_drop_delay_ns = [9.9, 0.05]
rail_drop_edges = [1, 0]
rail_back_delay_ns = [107.9, 0.05]
rail_back_edges = [2, 0]
wrong_levels = [0, 0]

# run rises on the first edge after the rail, so the samples at 2600.5 and 2640.5 ns are wrong
[[case]]
name = "sequence_rail_back_first_edge"
deck = "benches/blocks/ctrl.sp"
stop_ns = 3000
[case.signals]
"xdut.run" = [0, [500.9, 1], [1093.6, 0], [1540.9, 1], [2171.7, 0], [2580.9, 1]]
[case.expect]
enable_delay_ns = [143.9, 0.05]
enable_edges = [2, 0]
disable_delay_ns = [0.6, 0.05]
disable_edges = [0, 0]
rail_drop_delay_ns = [0.7, 0.05]
rail_drop_edges = [0, 0]
rail_back_delay_ns = [27.9, 0.05]
rail_back_edges = [1, 0]
wrong_levels = [2, 0]

# run high out of reset until 100 ns, seen at 40.5 and 80.5 ns
[[case]]
name = "sequence_run_high_in_reset"
deck = "benches/blocks/ctrl.sp"
stop_ns = 3000
[case.signals]
"xdut.run" = [1, [100, 0], [500.9, 1], [1093.6, 0], [1540.9, 1], [2171.7, 0], [2660.9, 1]]
[case.expect]
enable_delay_ns = [143.9, 0.05]
enable_edges = [2, 0]
disable_delay_ns = [0.6, 0.05]
disable_edges = [0, 0]
rail_drop_delay_ns = [0.7, 0.05]
rail_drop_edges = [0, 0]
rail_back_delay_ns = [107.9, 0.05]
rail_back_edges = [2, 0]
wrong_levels = [2, 0]

# a run pulse while parked, from 1195 to 1215 ns over the sample at 1200.5 ns
[[case]]
name = "sequence_run_pulse_while_parked"
deck = "benches/blocks/ctrl.sp"
stop_ns = 3000
[case.signals]
"xdut.run" = [0, [500.9, 1], [1093.6, 0], [1195, 1], [1215, 0], [1540.9, 1], [2171.7, 0], [2660.9, 1]]
[case.expect]
enable_delay_ns = [143.9, 0.05]
enable_edges = [2, 0]
disable_delay_ns = [0.6, 0.05]
disable_edges = [0, 0]
rail_drop_delay_ns = [0.7, 0.05]
rail_drop_edges = [0, 0]
rail_back_delay_ns = [107.9, 0.05]
rail_back_edges = [2, 0]
wrong_levels = [1, 0]

# run edges swapped: it falls where it should rise
[[case]]
name = "sequence_run_inverted"
deck = "benches/blocks/ctrl.sp"
stop_ns = 3000
fails = true
[case.signals]
"xdut.run" = [1, [500.9, 0], [1093.6, 1], [1540.9, 0], [2171.7, 1], [2660.9, 0]]

[[case]]
name = "sequence_rail_ignored"
deck = "benches/blocks/ctrl.sp"
stop_ns = 3000
fails = true
[case.signals]
"xdut.run" = [0, [500.9, 1], [1093.6, 0], [1540.9, 1]]

[[case]]
name = "sequence_run_stays_low_after_rail"
deck = "benches/blocks/ctrl.sp"
stop_ns = 3000
fails = true
[case.signals]
"xdut.run" = [0, [500.9, 1], [1093.6, 0], [1540.9, 1], [2171.7, 0]]

# the second enable comes after the rail drop
[[case]]
name = "sequence_out_of_order"
deck = "benches/blocks/ctrl.sp"
stop_ns = 3000
fails = true
[case.signals]
en = [0, [357, 1], [1093, 0], [2700, 1]]

[[case]]
name = "sequence_en_rises_once"
deck = "benches/blocks/ctrl.sp"
stop_ns = 3000
fails = true
[case.signals]
en = [0, [357, 1], [1093, 0]]

[[case]]
name = "sequence_rail_starts_low"
deck = "benches/blocks/ctrl.sp"
stop_ns = 3000
fails = true
[case.signals]
rail = [0, [100, 1], [2171, 0], [2553, 1]]

[[case]]
name = "sequence_without_rail"
deck = "benches/blocks/ctrl.sp"
stop_ns = 3000
fails = true
drop = ["rail"]

[[case]]
name = "sequence_without_run"
deck = "benches/blocks/ctrl.sp"
stop_ns = 3000
fails = true
drop = ["xdut.run"]

[[case]]
name = "sequence_without_clk"
deck = "benches/blocks/ctrl.sp"
stop_ns = 3000
fails = true
drop = ["clk"]

[[case]]
name = "sequence_without_vin"
deck = "benches/blocks/ctrl.sp"
stop_ns = 3000
fails = true
drop = ["vin"]

# running state, 17 rising clk edges up to 1300.5 ns

[[case]]
name = "running_held"
deck = "benches/blocks/ctrl_running.sp"
stop_ns = 1320
[case.expect]
run_min_v = [1, 0.001]
run_dips = [0, 0]
flop_nodes_moved = [0, 0]
flop_excursion_max_v = [0, 0.001]

# the charge of the uic start, settled within 1 ns
[[case]]
name = "running_uic_start"
deck = "benches/blocks/ctrl_running.sp"
stop_ns = 1320
[case.signals]
"xdut.run" = {points = [[0, 1.36], [0.5, 0.94], [1, 1]]}
"xdut.xctrl.enable_meta" = {points = [[0, 1.4], [1, 1]]}
"xdut.xctrl.xenable_sync.net6" = {points = [[0, 0.6], [1, 0]]}
"xdut.xctrl.xenable_meta.net4" = {points = [[0, 0.4], [1, 1]]}
[case.expect]
run_min_v = [0.94, 0.001]
run_dips = [0, 0]
flop_nodes_moved = [0, 0]
flop_excursion_max_v = [0, 0.001]

# dips to 0.4 V at 300 ns and to 0.7 V at 900 ns
[[case]]
name = "running_deep_dip_first"
deck = "benches/blocks/ctrl_running.sp"
stop_ns = 1320
[case.signals]
"xdut.run" = [1, [300, 0.4], [310, 1], [900, 0.7], [910, 1]]
[case.expect]
run_min_v = [0.4, 0.001]
run_dips = [1, 0]
flop_nodes_moved = [0, 0]
flop_excursion_max_v = [0, 0.001]

[[case]]
name = "running_deep_dip_last"
deck = "benches/blocks/ctrl_running.sp"
stop_ns = 1320
[case.signals]
"xdut.run" = [1, [300, 0.7], [310, 1], [900, 0.4], [910, 1]]
[case.expect]
run_min_v = [0.4, 0.001]
run_dips = [1, 0]
flop_nodes_moved = [0, 0]
flop_excursion_max_v = [0, 0.001]

# one dip from 330 to 350 ns holds the clk edge at 340.5 ns, so two periods see it
[[case]]
name = "running_dip_across_edge"
deck = "benches/blocks/ctrl_running.sp"
stop_ns = 1320
[case.signals]
"xdut.run" = [1, [330, 0.2], [350, 1]]
[case.expect]
run_min_v = [0.2, 0.001]
run_dips = [2, 0]
flop_nodes_moved = [0, 0]
flop_excursion_max_v = [0, 0.001]

# dips before the first clk edge and after the last one
[[case]]
name = "running_dips_outside_edges"
deck = "benches/blocks/ctrl_running.sp"
stop_ns = 1320
[case.signals]
"xdut.run" = [1, [8, 0.3], [12, 1], [1305, 0.45], [1310, 1]]
[case.expect]
run_min_v = [0.3, 0.001]
run_dips = [2, 0]
flop_nodes_moved = [0, 0]
flop_excursion_max_v = [0, 0.001]

[[case]]
name = "running_node_flips"
deck = "benches/blocks/ctrl_running.sp"
stop_ns = 1320
[case.signals]
"xdut.xctrl.xenable_sync.net6" = [0, [700, 1], [720, 0]]
[case.expect]
run_min_v = [1, 0.001]
run_dips = [0, 0]
flop_nodes_moved = [1, 0]
flop_excursion_max_v = [1, 0.001]

# a node that leaves its level 2.5 ns into the run counts
[[case]]
name = "running_node_flips_after_start"
deck = "benches/blocks/ctrl_running.sp"
stop_ns = 1320
[case.signals]
"xdut.xctrl.xenable_meta.net5" = [1, [2.5, 0.2], [5, 1]]
[case.expect]
run_min_v = [1, 0.001]
run_dips = [0, 0]
flop_nodes_moved = [1, 0]
flop_excursion_max_v = [0.8, 0.001]

# 0.3 V on a high node against 0.1 V on a low node, then the other way round
[[case]]
name = "running_excursion_high_node"
deck = "benches/blocks/ctrl_running.sp"
stop_ns = 1320
[case.signals]
"xdut.xctrl.enable_meta" = [1, [500, 0.7], [510, 1]]
"xdut.xctrl.xenable_sync.net2" = [0, [800, 0.1], [810, 0]]
[case.expect]
run_min_v = [1, 0.001]
run_dips = [0, 0]
flop_nodes_moved = [0, 0]
flop_excursion_max_v = [0.3, 0.001]

[[case]]
name = "running_excursion_low_node"
deck = "benches/blocks/ctrl_running.sp"
stop_ns = 1320
[case.signals]
"xdut.xctrl.enable_meta" = [1, [500, 0.9], [510, 1]]
"xdut.xctrl.xenable_sync.net2" = [0, [800, 0.3], [810, 0]]
[case.expect]
run_min_v = [1, 0.001]
run_dips = [0, 0]
flop_nodes_moved = [0, 0]
flop_excursion_max_v = [0.3, 0.001]

# 12 rising clk edges, 11 whole periods
[[case]]
name = "running_too_short"
deck = "benches/blocks/ctrl_running.sp"
stop_ns = 1000
fails = true

[[case]]
name = "running_without_flop_node"
deck = "benches/blocks/ctrl_running.sp"
stop_ns = 1320
fails = true
drop = ["xdut.xctrl.xenable_sync.net5"]

[[case]]
name = "running_without_run"
deck = "benches/blocks/ctrl_running.sp"
stop_ns = 1320
fails = true
drop = ["xdut.run"]

[[case]]
name = "running_without_clk"
deck = "benches/blocks/ctrl_running.sp"
stop_ns = 1320
fails = true
drop = ["clk"]

[[case]]
name = "running_without_vin"
deck = "benches/blocks/ctrl_running.sp"
stop_ns = 1320
fails = true
drop = ["vin"]

# a low run a few mV below vss, as a logic output can undershoot, is a valid low level
[[case]]
name = "sequence_low_below_vss"
deck = "benches/blocks/ctrl.sp"
stop_ns = 3000
[case.signals]
"xdut.run" = [-0.004, [500.9, 1], [1093.6, -0.004], [1540.9, 1], [2171.7, -0.004], [2660.9, 1]]
[case.expect]
enable_delay_ns = [143.9, 0.05]
enable_edges = [2, 0]
disable_delay_ns = [0.6, 0.05]
disable_edges = [0, 0]
rail_drop_delay_ns = [0.7, 0.05]
rail_drop_edges = [0, 0]
rail_back_delay_ns = [107.9, 0.05]
rail_back_edges = [2, 0]
wrong_levels = [0, 0]
