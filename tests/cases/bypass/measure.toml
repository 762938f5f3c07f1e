# Known signals for the bypass block deck, on a 1.0 V vin. points are [time_us, level] joined
# linearly, steps are [time_us, level] changes with 1 ns edges centred on the time, and a ripple
# adds a triangle of the given amplitude and period between its times, in series. Signals
# named in drop are left out of the deck.
#
# vout rises at 2 mV/us from 0.96 V at 2 us to 1.10 V at 72 us and falls back by 142 us, so it
# is 1.03 V at 37 us and 0.99 V at 127 us. It rises again to 1.034 V at 179 us and stands there
# with a 4 mV triangle until 181 us. From 282 us it falls from 0.98 V at 1 mV/us while the
# source behind the 1 kohm falls from 0.98 V at 12 mV/us, so the 1 kohm carries 50 uA at
# 286.545 us, with vout at 0.975455 V, 24.545 mV below vin.
[defaults]
vin = {dc = 1.0}
rst = {dc = 0.0}
vout = {points = [[0, 0.96], [2, 0.96], [72, 1.10], [142, 0.96], [179, 1.034], [181, 1.034], [212, 1.10], [282, 0.98], [292, 0.97]], ripple = [179.2, 180.8, 2.0, 80]}
drive_source = {points = [[0, 0.98], [282, 0.98], [292, 0.86]]}
gb = {steps = [[37, 1.0], [127, 0], [180, 1.0], [250, 0]]}

[[case]]
name = "clean"
[case.expect]
offset_rise_mv = [30.0, 0.05]
offset_fall_mv = [-10.0, 0.05]
sweep_crossings = [2, 0]
ripple_mv = [4.0, 0.05]
ripple_crossings = [2, 0]
sb_drop_mv = [24.545, 0.005]

# chatter each way, the first crossing taken: up at 1.03 V then 1.036 V and 1.046 V, down at
# 0.99 V then 0.984 V and 0.978 V
[[case]]
name = "chatter"
[case.signals]
gb = {steps = [[37, 1.0], [40, 0], [45, 1.0], [127, 0], [130, 1.0], [133, 0], [180, 1.0], [180.1, 0], [180.2, 1.0], [180.3, 0], [180.4, 1.0], [250, 0]]}
[case.expect]
offset_rise_mv = [30.0, 0.05]
offset_fall_mv = [-10.0, 0.05]
sweep_crossings = [6, 0]
ripple_crossings = [6, 0]
sb_drop_mv = [24.545, 0.005]

# the load point 10 mV lower, 34.5 mV below vin, past the 30 mV that sb must hold
[[case]]
name = "drop_past_30mv"
fails = true
[case.signals]
vout = {points = [[0, 0.96], [2, 0.96], [72, 1.10], [142, 0.96], [179, 1.034], [181, 1.034], [212, 1.10], [282, 0.97], [292, 0.96]]}
drive_source = {points = [[0, 0.97], [282, 0.97], [292, 0.85]]}

[[case]]
name = "gb_stuck_low"
fails = true
[case.signals]
gb = {dc = 0.0}

[[case]]
name = "gb_high_under_load"
fails = true
[case.signals]
gb = {steps = [[37, 1.0], [127, 0], [180, 1.0], [250, 0], [283, 1.0]]}

[[case]]
name = "no_fall_in_sweep"
fails = true
[case.signals]
gb = {steps = [[37, 1.0], [180, 0], [181, 1.0], [250, 0]]}

[[case]]
name = "rail_reset_asserted"
fails = true
[case.signals]
rst = {steps = [[100, 1.0], [101, 0]]}

[[case]]
name = "load_below_50ua"
fails = true
[case.signals]
drive_source = {points = [[0, 0.98], [282, 0.98], [292, 0.94]]}

[[case]]
name = "no_gb"
fails = true
drop = ["gb"]

[[case]]
name = "vin_down"
fails = true
[case.signals]
vin = {dc = 0.0}

[[case]]
name = "run_cut_short"
fails = true
stop_us = 250
