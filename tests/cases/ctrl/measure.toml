# Known signals for the measurements of the fib3x_ctrl block decks. Each signal
# is its level at 0 followed by [time_ns, level] steps with 1 ns edges centred
# on the given time, on a 1 V supply. Signals left out do not exist in the deck.

# sequence from reset to park

[[case]]
name = "sequence_short_pulse_first"
deck = "benches/blocks/ctrl.sp"
stop_ns = 2400
[case.signals]
en = [0, [100, 1], [2000, 0]]
run = [0, [250, 1], [2010, 0]]
bypass = [1, [1100, 0], [2010, 1]]
ready = [0, [1600, 1], [2010, 0]]
gclk = [0, [300, 1], [312, 0], [400, 1], [430, 0], [500, 1], [530, 0], [600, 1], [630, 0]]
[case.expect]
run_delay_ns = [150, 0.2]
gclk_first_ns = [200, 0.2]
bypass_release_us = [1.0, 0.0005]
ready_us = [1.5, 0.0005]
gclk_pulses = [4, 0]
gclk_after_disable = [0, 0]
gclk_min_high_ns = [12, 0.2]
wrong_levels = [0, 0]

[[case]]
name = "sequence_short_pulse_last"
deck = "benches/blocks/ctrl.sp"
stop_ns = 2400
[case.signals]
en = [0, [100, 1], [2000, 0]]
run = [0, [250, 1], [2010, 0]]
bypass = [1, [1100, 0], [2010, 1]]
ready = [0, [1600, 1], [2010, 0]]
gclk = [0, [300, 1], [330, 0], [400, 1], [430, 0], [500, 1], [530, 0], [600, 1], [612, 0]]
[case.expect]
run_delay_ns = [150, 0.2]
gclk_first_ns = [200, 0.2]
bypass_release_us = [1.0, 0.0005]
ready_us = [1.5, 0.0005]
gclk_pulses = [4, 0]
gclk_after_disable = [0, 0]
gclk_min_high_ns = [12, 0.2]
wrong_levels = [0, 0]

[[case]]
name = "sequence_pulses_after_disable"
deck = "benches/blocks/ctrl.sp"
stop_ns = 2400
[case.signals]
en = [0, [100, 1], [2000, 0]]
run = [0, [250, 1], [2010, 0]]
bypass = [1, [1100, 0], [2010, 1]]
ready = [0, [1600, 1], [2010, 0]]
gclk = [0, [300, 1], [330, 0], [400, 1], [430, 0], [2050, 1], [2080, 0], [2130, 1], [2150, 0]]
[case.expect]
run_delay_ns = [150, 0.2]
gclk_first_ns = [200, 0.2]
bypass_release_us = [1.0, 0.0005]
ready_us = [1.5, 0.0005]
gclk_pulses = [4, 0]
gclk_after_disable = [2, 0]
gclk_min_high_ns = [20, 0.2]
wrong_levels = [0, 0]

[[case]]
name = "sequence_late_edges"
deck = "benches/blocks/ctrl.sp"
stop_ns = 4400
[case.signals]
en = [0, [100, 1], [4000, 0]]
run = [0, [400, 1], [4010, 0]]
bypass = [1, [2100, 0], [4010, 1]]
ready = [0, [3100, 1], [4010, 0]]
gclk = [0, [700, 1], [740, 0]]
[case.expect]
run_delay_ns = [300, 0.2]
gclk_first_ns = [600, 0.2]
bypass_release_us = [2.0, 0.0005]
ready_us = [3.0, 0.0005]
gclk_pulses = [1, 0]
gclk_after_disable = [0, 0]
gclk_min_high_ns = [40, 0.2]
wrong_levels = [0, 0]

[[case]]
name = "sequence_wrong_parked_levels"
deck = "benches/blocks/ctrl.sp"
stop_ns = 2400
[case.signals]
en = [0, [100, 1], [2000, 0]]
run = [0, [250, 1], [2010, 0]]
bypass = [0, [50, 1], [1100, 0], [2010, 1]]
ready = [0, [1600, 1]]
gclk = [0, [20, 1], [60, 0], [300, 1], [330, 0]]
[case.expect]
run_delay_ns = [150, 0.2]
gclk_first_ns = [200, 0.2]
bypass_release_us = [1.0, 0.0005]
ready_us = [1.5, 0.0005]
gclk_pulses = [2, 0]
gclk_after_disable = [0, 0]
gclk_min_high_ns = [30, 0.2]
wrong_levels = [3, 0]

[[case]]
name = "sequence_bypass_never_released"
deck = "benches/blocks/ctrl.sp"
stop_ns = 2400
fails = true
[case.signals]
en = [0, [100, 1], [2000, 0]]
run = [0, [250, 1], [2010, 0]]
bypass = [1]
ready = [0, [1600, 1], [2010, 0]]
gclk = [0, [300, 1], [330, 0]]

[[case]]
name = "sequence_without_bypass"
deck = "benches/blocks/ctrl.sp"
stop_ns = 2400
fails = true
[case.signals]
en = [0, [100, 1], [2000, 0]]
run = [0, [250, 1], [2010, 0]]
ready = [0, [1600, 1], [2010, 0]]
gclk = [0, [300, 1], [330, 0]]

[[case]]
name = "sequence_ready_never_rises"
deck = "benches/blocks/ctrl.sp"
stop_ns = 2400
fails = true
[case.signals]
en = [0, [100, 1], [2000, 0]]
run = [0, [250, 1], [2010, 0]]
bypass = [1, [1100, 0], [2010, 1]]
ready = [0]
gclk = [0, [300, 1], [330, 0]]

[[case]]
name = "sequence_ends_before_park"
deck = "benches/blocks/ctrl.sp"
stop_ns = 2100
fails = true
[case.signals]
en = [0, [100, 1], [2000, 0]]
run = [0, [250, 1], [2010, 0]]
bypass = [1, [1100, 0], [2010, 1]]
ready = [0, [1600, 1], [2010, 0]]
gclk = [0, [300, 1], [330, 0]]

[[case]]
name = "sequence_gclk_stuck_high"
deck = "benches/blocks/ctrl.sp"
stop_ns = 2400
fails = true
[case.signals]
en = [0, [100, 1], [2000, 0]]
run = [0, [250, 1], [2010, 0]]
bypass = [1, [1100, 0], [2010, 1]]
ready = [0, [1600, 1], [2010, 0]]
gclk = [0, [300, 1], [330, 0], [1900, 1]]

# running state

[[case]]
name = "running_short_pulse_last"
deck = "benches/blocks/ctrl_running.sp"
stop_ns = 400
[case.signals]
en = [1]
run = [1]
bypass = [0]
ready = [1]
clk = [0, [20, 1], [60, 0], [100, 1], [140, 0], [180, 1], [220, 0], [260, 1], [300, 0]]
gclk = [0, [20.5, 1], [60.5, 0], [100.5, 1], [140.5, 0], [180.5, 1], [220.5, 0], [260.5, 1], [285.5, 0]]
[case.expect]
start_bypass_max_v = [0, 0.001]
start_ready_min_v = [1, 0.001]
start_run_min_v = [1, 0.001]
bypass_max_v = [0, 0.001]
ready_min_v = [1, 0.001]
run_min_v = [1, 0.001]
gclk_first_delay_ns = [0.5, 0.05]
gclk_missed = [0, 0]
gclk_min_high_ns = [25, 0.2]

[[case]]
name = "running_short_pulse_first"
deck = "benches/blocks/ctrl_running.sp"
stop_ns = 400
[case.signals]
en = [1]
run = [1]
bypass = [0]
ready = [1]
clk = [0, [20, 1], [60, 0], [100, 1], [140, 0], [180, 1], [220, 0], [260, 1], [300, 0]]
gclk = [0, [20.5, 1], [45.5, 0], [100.5, 1], [140.5, 0], [180.5, 1], [220.5, 0], [260.5, 1], [300.5, 0]]
[case.expect]
start_bypass_max_v = [0, 0.001]
start_ready_min_v = [1, 0.001]
start_run_min_v = [1, 0.001]
bypass_max_v = [0, 0.001]
ready_min_v = [1, 0.001]
run_min_v = [1, 0.001]
gclk_first_delay_ns = [0.5, 0.05]
gclk_missed = [0, 0]
gclk_min_high_ns = [25, 0.2]

[[case]]
name = "running_first_cycle_missed"
deck = "benches/blocks/ctrl_running.sp"
stop_ns = 400
[case.signals]
en = [1]
run = [1]
bypass = [0, [150, 0.4], [160, 0]]
ready = [1, [200, 0.7], [210, 1]]
clk = [0, [20, 1], [60, 0], [100, 1], [140, 0], [180, 1], [220, 0], [260, 1], [300, 0]]
gclk = [0, [100.5, 1], [140.5, 0], [180.5, 1], [220.5, 0], [260.5, 1], [300.5, 0]]
[case.expect]
start_bypass_max_v = [0, 0.001]
start_ready_min_v = [1, 0.001]
start_run_min_v = [1, 0.001]
bypass_max_v = [0.4, 0.001]
ready_min_v = [0.7, 0.001]
run_min_v = [1, 0.001]
gclk_first_delay_ns = [80.5, 0.05]
gclk_missed = [1, 0]
gclk_min_high_ns = [40, 0.2]

[[case]]
name = "running_uic_start"
deck = "benches/blocks/ctrl_running.sp"
stop_ns = 400
[case.signals]
en = [1]
run = [0.4, [1, 1]]
bypass = [0.5, [1, 0]]
ready = [0.9, [1, 1]]
clk = [0, [20, 1], [60, 0], [100, 1], [140, 0], [180, 1], [220, 0], [260, 1], [300, 0]]
gclk = [0, [20.5, 1], [60.5, 0], [100.5, 1], [140.5, 0], [180.5, 1], [220.5, 0], [260.5, 1], [300.5, 0]]
[case.expect]
start_bypass_max_v = [0.5, 0.001]
start_ready_min_v = [0.9, 0.001]
start_run_min_v = [0.4, 0.001]
bypass_max_v = [0, 0.001]
ready_min_v = [1, 0.001]
run_min_v = [1, 0.001]
gclk_first_delay_ns = [0.5, 0.05]
gclk_missed = [0, 0]
gclk_min_high_ns = [40, 0.2]

[[case]]
name = "running_too_short"
deck = "benches/blocks/ctrl_running.sp"
stop_ns = 15
fails = true
[case.signals]
en = [1]
run = [1]
bypass = [0]
ready = [1]
clk = [0, [5, 1], [10, 0]]
gclk = [0, [5.5, 1], [10.5, 0]]

[[case]]
name = "running_gclk_never_rises"
deck = "benches/blocks/ctrl_running.sp"
stop_ns = 400
fails = true
[case.signals]
en = [1]
run = [1]
bypass = [0]
ready = [1]
clk = [0, [20, 1], [60, 0], [100, 1], [140, 0]]
gclk = [0]

[[case]]
name = "running_without_run"
deck = "benches/blocks/ctrl_running.sp"
stop_ns = 400
fails = true
[case.signals]
en = [1]
bypass = [0]
ready = [1]
clk = [0, [20, 1], [60, 0], [100, 1], [140, 0]]
gclk = [0, [20.5, 1], [60.5, 0], [100.5, 1], [140.5, 0]]
